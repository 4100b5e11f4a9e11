split feedback against one capacitor across the whole feedback resistor
.include ../circuits/doctia.spice
.include pretia_conventional.spice

.param cfw=9
vdd vdd 0 {vdd}

* range select through a kit buffer
.param low_range=0
vgl glset 0 {low_range*vdd}
xgl gl glset vdd 0 sg13g2_buf_1
xref ib vdd 0 bias_ref
xdist ib vb0 vb1 vb2 vb3 vb5 vdd 0 bias_dist

* split feedback chain, loop opened at TIAO
xpres ins tiaos fbs gl 0 vb3 vdd 0 pretia
xposts tiaos outs outs vb0 vb1 vb2 vdd 0 postamp
vinjs fbs tiaos dc 0 ac 0
iinjs 0 fbs dc 0 ac 0
ipds vdd ins dc 0 pulse(0 2u 50n 4n 4n 96n 1)
cpds ins vdd 2p
rpds ins vdd 100meg
cloads outs 0 100f

* conventional chain, equal gain and current
xprec inc tiaoc fbc gl 0 vb3 vdd 0 pretia_conventional cfw={cfw}
xpostc tiaoc outc outc vb0 vb1 vb2 vdd 0 postamp
vinjc fbc tiaoc dc 0 ac 0
iinjc 0 fbc dc 0 ac 0
ipdc vdd inc dc 0 pulse(0 2u 50n 4n 4n 96n 1)
cpdc inc vdd 2p
rpdc inc vdd 100meg
cloadc outc 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* loop state lives in the const plot, because every analysis starts a plot of its own
setplot const
let pm_conv = 0
let low = ln(1)
let high = ln(30)
let steps = 0

* phase margin of the split loop
alter vinjs ac = 1
ac dec 50 100k 10g
let tv = -v(tiaos)/v(fbs)
set voltplot = "$curplot"
alter vinjs ac = 0
alter iinjs ac = 1
ac dec 50 100k 10g
let ti = i(vinjs)/(1 - i(vinjs))
let tv2 = {$voltplot}.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tm = abs(t)
let tp = 180/pi*cph(t)
meas ac ph find tp when tm=1 fall=1
set run = "$curplot"
setplot const
let pm_split = 180 + {$run}.ph

* conventional capacitor bisected to the same margin, side 1 to 30 um on a log scale
* a larger capacitor lifts the loop gain above the input pole, so the margin falls as it grows
while steps < 12
  let side = exp((low + high) / 2)
  set sideval = "$&side"
  alterparam cfw = $sideval
  reset
  alter vinjc ac = 1
  ac dec 50 100k 10g
  let tvc = -v(tiaoc)/v(fbc)
  set voltplot = "$curplot"
  alter vinjc ac = 0
  alter iinjc ac = 1
  ac dec 50 100k 10g
  let tic = i(vinjc)/(1 - i(vinjc))
  let tvc2 = {$voltplot}.tvc
  let tc = (tvc2*tic - 1)/(tvc2 + tic + 2)
  let tcm = abs(tc)
  let tcp = 180/pi*cph(tc)
  meas ac phc find tcp when tcm=1 fall=1
  set run = "$curplot"
  setplot const
  let pm_conv = 180 + {$run}.phc
  if pm_conv < pm_split
    let high = ln(side)
  else
    let low = ln(side)
  end
  let steps = steps + 1
end

* both pulses with the last capacitor tried
alterparam cfw = $sideval
reset
tran 0.05n 200n 0 0.1n
wrdata compare_split.dat v(outs)
wrdata compare_conv.dat v(outc)
setplot const
let cf_conv_ff = side^2 * 1.5
echo "pm_split_deg = $&pm_split"
echo "pm_conv_deg = $&pm_conv"
echo "cf_conv_ff = $&cf_conv_ff"
.endc
.end
