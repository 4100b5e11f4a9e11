include = "limits.toml"

[[spec]]
name = "amplitude"
figure = "pulse.amplitude_mv"
min = 160
unit = "mV"
samples = 2
about = "pulse amplitude"

[[spec]]
name = "settling"
figure = "step.settle_us"
max = 2
unit = "us"
about = "settling after a step"

[[spec]]
name = "margin"
figure = "ambloop.pm_deg"
min = 45
unit = "deg"
at = {acq = 1, low_range = [0, 1]}
about = "loop margin with ACQ high"

[[spec]]
name = "noise"
figure = "noise.input_parthz"
max = 3
unit = "pA/rtHz"
at = {ambient_current = "5u"}
about = "input noise under light"
