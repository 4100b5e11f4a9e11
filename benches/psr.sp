doctia supply rejection, VDD and the photodiode cathode to OUT
.include ../circuits/doctia.spice

* supply under test, 10 mV step at 50 ns for the transient
vdd vdd 0 dc {vdd} ac 1 pwl(0 {vdd} 50n {vdd} 51n {vdd+0.01})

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

* photodiode, its cathode on a quiet supply of its own so that VDD
* reaches the chain only through the VDD pin
vpd vpd 0 dc {vdd} ac 0
ipd vpd in dc 0
cpd in vpd 2p
rpd in vpd 100meg

* steady photocurrent
.param ambient_current=0
iamb vpd in dc {ambient_current}

* comparator input and routing
cload out 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out) v(vdd) v(vpd)

ac dec 50 1k 3g
let supply_gain = v(out)/v(vdd)

* cathode to output
alter vdd ac = 0
alter vpd ac = 1
ac dec 50 1k 3g
let cathode_gain = v(out)/v(vpd)
let supply_gain = ac1.supply_gain
wrdata psr.dat supply_gain cathode_gain

tran 0.05n 200n 0 0.1n
wrdata psr_step.dat v(out) v(vdd)
.endc
.end
