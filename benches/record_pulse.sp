doctia pulse for the model records, its amplitude set by model/records.py
.include ../circuits/doctia.spice

.param amplitude=2u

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

* photodiode, pulse starts at 50 ns
ipd vdd in dc 0 pulse(0 {amplitude} 50n 4n 4n 96n 1)
cpd in vdd 2p
rpd in vdd 100meg

* steady photocurrent
.param ambient_current=0
iamb vdd in dc {ambient_current}

* comparator input and routing
cload out 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out)
tran 0.02n 200n 0 0.02n
wrdata record_pulse.dat v(out)
.endc
.end
