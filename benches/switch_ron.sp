pre-TIA range switches, on-resistance at the rest level VQ and with the signal swing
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

* chain at rest, for VQ
xdut in out gl hold acq settled vdd 0 doctia
cpd in vdd 2p
rpd in vdd 100meg

* steady photocurrent
.param ambient_current=0
iamb vdd in dc {ambient_current}
cload out 0 100f

* copies of the switches, gate at VDD, 10 mV across each, source at vs
* s3 has its source on the d2 side, which rises 43 mV at the peak of a 16 uA pulse
* in the low range at ss_cold; s2 has its source on d1, which falls
vs s 0 0.4
vdl dl s 10m
vdm dm s 10m
xsl dl vdd s 0 sg13_lv_nmos w=10u l=0.3u ng=2
xsm dm vdd s 0 sg13_lv_nmos w=40u l=0.3u ng=8

* their series resistors, 1 uA through each
xrl rl 0 0 rppd w=0.5u l=34u b=0
xrm rm 0 0 rppd w=1u l=10.37u b=0
irl 0 rl 1u
irm 0 rm 1u

.control
set num_threads=1

* values live in the const plot, because every op starts a plot of its own
op
set run = "$curplot"
setplot const
let vq = {$run}.v(xdut.tiao)
let high = vq + 0.045
let rl_ohm = {$run}.v(rl)/1u
let rm_ohm = {$run}.v(rm)/1u

alter vs dc = $&vq
op
set run = "$curplot"
setplot const
let sl_rest_ohm = -0.01/{$run}.i(vdl)
let s23_rest_ohm = -0.01/{$run}.i(vdm)

alter vs dc = $&high
op
set run = "$curplot"
setplot const
let s3_swing_ohm = -0.01/{$run}.i(vdm)

let sl_rest_pct = 100*sl_rest_ohm/rl_ohm
let s23_rest_pct = 100*s23_rest_ohm/rm_ohm
let s3_swing_pct = 100*s3_swing_ohm/rm_ohm
echo "vq_v = $&vq"
echo "sl_rest_ohm = $&sl_rest_ohm"
echo "sl_rest_pct = $&sl_rest_pct"
echo "s23_rest_ohm = $&s23_rest_ohm"
echo "s23_rest_pct = $&s23_rest_pct"
echo "s3_swing_ohm = $&s3_swing_ohm"
echo "s3_swing_pct = $&s3_swing_pct"
.endc
.end
