doctia supply power with no photocurrent
.include ../circuits/doctia.spice

* supply ramped from 0 V, so the bias comes up by itself
vdd vdd 0 pwl(0 0 100n {vdd})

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

* steady photocurrent
.param ambient_current=0
iamb vdd in dc {ambient_current}
cload out 0 100f

.control
set num_threads=1
save v(vdd) i(vdd)
tran 5n 10u 0 10n uic
meas tran iavg avg i(vdd) from=8u to=10u
meas tran vavg avg v(vdd) from=8u to=10u
let power_mw = -iavg * vavg * 1e3
echo "power_mw = $&power_mw"
.endc
.end
