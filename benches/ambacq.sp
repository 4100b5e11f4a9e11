ambient-light acquisition after the supply ramps from 0 V
.include ../circuits/doctia.spice

.param ramp=100n
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* range select through a kit buffer
.param low_range=0
vgl glset 0 {low_range*vdd}
xgl gl glset vdd 0 sg13g2_buf_1

* ambient loop controls through kit buffers, acquisition for the first acq_time
.param hold=0 acq_time=40u
vhold holdset 0 {hold*vdd}
xhold hold holdset vdd 0 sg13g2_buf_1
vacq acqset 0 dc 0 pwl(0 {vdd} {acq_time} {vdd} {acq_time+10n} 0)
xacq acq acqset vdd 0 sg13g2_buf_1

xdut in out gl hold acq settled vdd 0 doctia
cpd in vdd 2p
rpd in vdd 100meg
cload out 0 100f

* steady photocurrent, off for the rest level
.param ambient_current=20u
iamb vdd in dc 0 pwl(0 {ambient_current} 1 {ambient_current})

* forced operating point: the reference's live state, near its tt levels
.nodeset v(xdut.xref.pgate)=0.7 v(xdut.xref.ngate)=0.3 v(xdut.xref.cascode)=0.65

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xdut.tiao) v(settled) v(xdut.amb)

* rest level of TIAO with no light, from the operating point at the full supply
op
wrdata ambient_op.dat v(xdut.tiao)

* from 0 V on every node under steady light; the loop acquires within about
* 50 us, so 150 us shows TIAO staying at rest with the normal gain
tran 50n 150u 0 50n uic
wrdata ambient.dat v(xdut.tiao) v(settled)
.endc
.end
