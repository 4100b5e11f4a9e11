doctia recovery after a 50 uA, 100 ns overload pulse
.include ../circuits/doctia.spice

.param overload=50u gap=120n
vdd vdd 0 {vdd}

* range select through a kit buffer
.param low_range=0
vgl glset 0 {low_range*vdd}
xgl gl glset vdd 0 sg13g2_buf_1

* ambient loop controls through kit buffers
.param hold=0 acq=0
vhold holdset 0 {hold*vdd}
xhold hold holdset vdd 0 sg13g2_buf_1
vacq acqset 0 {acq*vdd}
xacq acq acqset vdd 0 sg13g2_buf_1

xdut in out gl hold acq settled vdd 0 doctia

* overload from 20 ns to 124 ns, 2 uA probe after the gap
iovl vdd in dc 0 pulse(0 {overload} 20n 4n 4n 96n 1)
iprb vdd in dc 0 pulse(0 2u {124n+gap} 4n 4n 96n 1)
cpd in vdd 2p
rpd in vdd 100meg

* steady photocurrent
.param ambient_current=0
iamb vdd in dc {ambient_current}
cload out 0 100f

.control
set num_threads=1

* loop state lives in the const plot, because every tran starts a plot of its own
setplot const
let in_peak = 0
let probe_at = 244e-9

* probe amplitude alone
alterparam overload=0
alterparam gap=120n
reset
tran 0.1n 290n 0 0.2n
meas tran before find v(out) at=244n
meas tran after find v(out) at=274n
set run = "$curplot"
setplot const
let reference = {$run}.before - {$run}.after

* gap bracket at 120 ns, then bisection, six runs in all
let low = 0
let high = 120e-9
let gap = high
let steps = 0
let bracketed = 0
alterparam overload=50u
while steps < 6
  set gapval = "$&gap"
  alterparam gap = $gapval
  reset
  let stop = 124e-9 + gap + 40e-9
  let start = 124e-9 + gap
  let probe = 124e-9 + gap + 30e-9
  set stopval = "$&stop"
  set startval = "$&start"
  set probeval = "$&probe"
  tran 0.1n $stopval 0 0.2n
  meas tran before find v(out) at=$startval
  meas tran after find v(out) at=$probeval
  let peak = vecmax(v(in))
  set run = "$curplot"
  setplot const
  let amplitude = {$run}.before - {$run}.after
  let peak = {$run}.peak
  if peak > in_peak
    let in_peak = peak
  end
  if abs(amplitude - reference) <= 0.1 * reference
    let high = gap
    let bracketed = 1
  else
    if steps = 0
      let steps = 6
    end
    let low = gap
  end
  let gap = (low + high) / 2
  let steps = steps + 1
end

* a run that misses at 120 ns prints 120 with recovered_in_range = 0
let recovery_ns = high * 1e9
let probe_mv = reference * 1e3
echo "recovery_ns = $&recovery_ns"
echo "recovered_in_range = $&bracketed"
echo "in_peak_v = $&in_peak"
echo "probe_mv = $&probe_mv"
.endc
.end
