ambient-light acquisition after a change of gain range under steady light
.include ../circuits/doctia.spice

vdd vdd 0 {vdd}

* range select through a kit buffer: low_range before the edge, the other range after it
.param low_range=0 edge=5u
vgl glset 0 dc {(1-low_range)*vdd} pwl(0 {low_range*vdd} {edge} {low_range*vdd} {edge+1n} {(1-low_range)*vdd})
xgl gl glset vdd 0 sg13g2_buf_1

* ambient loop controls through kit buffers, acquisition for acq_time after the edge
.param hold=0 acq_time=40u
vhold holdset 0 {hold*vdd}
xhold hold holdset vdd 0 sg13g2_buf_1
vacq acqset 0 dc 0 pwl(0 0 {edge} 0 {edge+1n} {vdd} {edge+acq_time} {vdd} {edge+acq_time+10n} 0)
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

* the range inverters in the state of the rest level's range, whose operating
* point otherwise falls back to a transient one at ss_cold
.nodeset v(xdut.xpre.lo)={(1-low_range)*vdd} v(xdut.xpre.lo_b)={low_range*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xdut.tiao) v(settled)

* rest level of TIAO with no light in the range after the edge
op
wrdata ambient_op.dat v(xdut.tiao)

* the loop settles under the light in the first range before the edge
tran 20n 125u 0 100n
wrdata ambient.dat v(xdut.tiao) v(settled)
.endc
.end
