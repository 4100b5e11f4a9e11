bias start-up from a supply ramped from 0 V
.include ../circuits/doctia.spice

.param ramp=100n
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* range select through a kit buffer
.param low_range=0
vgl glset 0 {low_range*vdd}
xgl gl glset vdd 0 sg13g2_buf_1

* ambient loop controls through kit buffers
.param hold=0 acq=0 ambient_current=0
vhold holdset 0 {hold*vdd}
xhold hold holdset vdd 0 sg13g2_buf_1
vacq acqset 0 {acq*vdd}
xacq acq acqset vdd 0 sg13g2_buf_1

* the chain of doctia with an ammeter in IB
xpre in tiao tiao gl amb vb3 vdd 0 pretia
xamb in tiao tiao gl hold acq amb settled vb5 vdd 0 ambient
xpost tiao out out vb0 vb1 vb2 vdd 0 postamp
xref ibref vdd 0 bias_ref
vsense ibref ib 0
xdist ib vb0 vb1 vb2 vb3 vb5 vdd 0 bias_dist
cpd in vdd 2p
rpd in vdd 100meg
iamb vdd in dc {ambient_current}
cload out 0 100f

* forced operating point: the reference's live state, near its tt levels
.nodeset v(xref.pgate)=0.7 v(xref.ngate)=0.3 v(xref.cascode)=0.65

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

op
wrdata startup_op.dat i(vsense)

tran 2n 8u 0 5n uic
wrdata startup_fast.dat v(vdd) i(vsense)

alterparam ramp=20u
reset
tran 10n 30u 0 20n uic
wrdata startup_slow.dat v(vdd) i(vsense)
.endc
.end
