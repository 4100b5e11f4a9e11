ambient loop hold: droop of AMB, the kick of each HOLD edge at OUT, and the block's current
.include ../circuits/doctia.spice

vdd vdd 0 {vdd}

* range select through a kit buffer
.param low_range=0
vgl glset 0 {low_range*vdd}
xgl gl glset vdd 0 sg13g2_buf_1

* HOLD high from 5 us to 16 us through a kit buffer, ACQ low
.param hold=0 acq=0
vhold holdset 0 dc {hold*vdd} pwl(0 0 5u 0 5.001u {vdd} 16u {vdd} 16.001u 0)
xhold hold holdset vdd 0 sg13g2_buf_1
vacq acqset 0 {acq*vdd}
xacq acq acqset vdd 0 sg13g2_buf_1

* the chain of doctia with an ammeter in the ambient block's supply
xpre in tiao tiao gl amb vb3 vdd 0 pretia
xamb in tiao tiao gl hold acq amb settled vb5 vdda 0 ambient
vsupa vdd vdda 0
xpost tiao out out vb0 vb1 vb2 vdd 0 postamp
xref ib vdd 0 bias_ref
xdist ib vb0 vb1 vb2 vb3 vb5 vdd 0 bias_dist
cpd in vdd 2p
rpd in vdd 100meg
cload out 0 100f

* steady photocurrent
.param ambient_current=20u
iamb vdd in dc {ambient_current}

* forced operating point: the reference's live state, near its tt levels
.nodeset v(xref.pgate)=0.7 v(xref.ngate)=0.3 v(xref.cascode)=0.65 v(amb)=0.5

.control
set num_threads=1
option numdgt=7
save v(out) v(amb) i(vsupa)
tran 5n 20u 0 20n
meas tran ambient_a avg i(vsupa) from=1u to=4.5u
meas tran amb_start avg v(amb) from=5.4u to=5.5u
meas tran amb_end avg v(amb) from=15.4u to=15.5u
meas tran out_rest avg v(out) from=4.5u to=4.99u
meas tran out_high max v(out) from=5u to=6u
meas tran out_low min v(out) from=5u to=6u
meas tran out_held avg v(out) from=15.5u to=15.99u
meas tran out_high2 max v(out) from=16u to=17u
meas tran out_low2 min v(out) from=16u to=17u
let droop_mv = 1e3 * abs(amb_start - amb_end)
let kick_rise = 1e3 * max(abs(out_high - out_rest), abs(out_low - out_rest))
let kick_fall = 1e3 * max(abs(out_high2 - out_held), abs(out_low2 - out_held))
let hold_kick_mv = max(kick_rise, kick_fall)
let ambient_ua = 1e6 * abs(ambient_a)
echo "droop_mv = $&droop_mv"
echo "hold_kick_mv = $&hold_kick_mv"
echo "ambient_ua = $&ambient_ua"
.endc
.end
