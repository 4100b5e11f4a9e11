TIAO's return to rest after a step of steady photocurrent, with the normal gain
.include ../circuits/doctia.spice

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
cpd in vdd 2p
rpd in vdd 100meg
cload out 0 100f

* steady photocurrent, stepped from 0 at 10 us
.param ambient_current=10u
iamb vdd in dc 0 pwl(0 0 10u 0 10.1u {ambient_current})

* forced operating point: the reference's live state, near its tt levels, and AMB
* dark (12 mV at ss_cold, as in ambloop)
.nodeset v(xdut.xref.pgate)=0.7 v(xdut.xref.ngate)=0.3 v(xdut.xref.cascode)=0.65 v(xdut.amb)=0.012

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xdut.tiao) v(settled)

* rest level of TIAO with no light
op
wrdata ambient_op.dat v(xdut.tiao)

* the slowest crossover is near 1 kHz, so the record runs to 500 us with a
* step that relaxes after the edge
tran 50n 500u 0 200n
wrdata ambient.dat v(xdut.tiao) v(settled)
.endc
.end
