doctia whole chain block run for the behavioural model fit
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

* whole chain with its own bias, for the transistor bandwidth
xchain chainin chainout gl hold acq settled vdd 0 doctia
ichain vdd chainin dc 0 ac 1
cchain chainin vdd 2p
rchain chainin vdd 100meg
cchainout chainout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Start on the 120th point of the 1k to 3g sweep to keep that sweep's points:
* ngspice spaces a sweep evenly between its two ends, and the model's sweep is
* placed around the edge found here.
ac dec 40 1.00226559meg 3g
let zchain = v(chainout)
wrdata model_chain.dat zchain
.endc
.end
