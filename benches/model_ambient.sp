doctia ambient loop block run for the behavioural model fit
.include ../circuits/doctia.spice

vdd vdd 0 {vdd}

* high range through a kit buffer
vgl glset 0 0
xgl gl glset vdd 0 sg13g2_buf_1

* ambient loop controls through kit buffers
.param hold=0 acq=0
vhold holdset 0 {hold*vdd}
xhold hold holdset vdd 0 sg13g2_buf_1
vacq acqset 0 {acq*vdd}
xacq acq acqset vdd 0 sg13g2_buf_1

* pre-TIA with the ambient loop closed under a steady 5 uA
xambref ambib vdd 0 bias_ref
xambdist ambib ambvb0 ambvb1 ambvb2 ambvb3 ambvb5 vdd 0 bias_dist
xambpre ambin ambtiao ambtiao gl ambgate ambvb3 vdd 0 pretia
xamb ambin ambtiao ambtiao gl hold acq ambgate ambsettled ambvb5 vdd 0 ambient
iamb vdd ambin dc 5u ac 1
cambpd ambin vdd 2p
rambpd ambin vdd 100meg
cambtiao ambtiao 0 190f ; post-amplifier input, as in model_net.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* the fit walks down from 1 MHz to the high-pass corner, a few kHz
ac dec 40 100 10meg
let zamb = v(ambtiao)
wrdata model_ambient.dat zamb
.endc
.end
