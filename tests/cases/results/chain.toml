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
