doctia output settling after the supply ramps from 0 V
.include ../circuits/doctia.spice

.param ramp=100n
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* high range, GL low through a kit buffer
vgl glset 0 0
xgl gl glset vdd 0 sg13g2_buf_1

* ambient loop controls through kit buffers
.param hold=0 acq_time=40u
vhold holdset 0 {hold*vdd}
xhold hold holdset vdd 0 sg13g2_buf_1

* The range control logic will raise ACQ for a fixed time after power-up, so
* that the ambient integrator charges CI to its operating point quickly.
vacq acqset 0 dc 0 pwl(0 {vdd} {acq_time} {vdd} {acq_time+10n} 0)
xacq acq acqset vdd 0 sg13g2_buf_1

* no photocurrent
xdut in out gl hold acq settled vdd 0 doctia
cpd in vdd 2p
rpd in vdd 100meg

* steady photocurrent
.param ambient_current=0
iamb vdd in dc {ambient_current}
cload out 0 100f

* forced operating point: the reference's live state, near its tt levels
.nodeset v(xdut.xref.pgate)=0.7 v(xdut.xref.ngate)=0.3 v(xdut.xref.cascode)=0.65

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out) v(vdd)

* rest level of OUT, from the forced operating point at the full supply; the
* measurement fails unless OUT ends the transient within 4 mV of it
op
wrdata powerup_op.dat v(out)

* from 0 V on every node, the supply ramp starting at time 0; OUT settles by
* about 10 us at ss_cold, and 60 us shows it staying there past the end of ACQ
tran 20n 60u 0 50n uic
wrdata powerup.dat v(out) v(vdd)
.endc
.end
