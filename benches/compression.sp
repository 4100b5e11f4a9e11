doctia compression in the low range, an 8 uA and then a 16 uA photocurrent pulse
.include ../circuits/doctia.spice

vdd vdd 0 {vdd}

* low range, GL high through a kit buffer
vgl glset 0 {vdd}
xgl gl glset vdd 0 sg13g2_buf_1

* ambient loop controls through kit buffers
.param hold=0 acq=0
vhold holdset 0 {hold*vdd}
xhold hold holdset vdd 0 sg13g2_buf_1
vacq acqset 0 {acq*vdd}
xacq acq acqset vdd 0 sg13g2_buf_1

xdut in out gl hold acq settled vdd 0 doctia

* photodiode, 8 uA at 50 ns and 16 uA at 5.2 us
* The 16 uA pulse waits until the 4.5 mV tail of the first has decayed to a few
* tenths of a mV, because a lifted baseline flatters a compressed pulse. vpd is
* an ammeter for the measurement, and the post line repeats the two starts.
.param small=8u large=16u second=5.2u
ipd vdd pd dc 0 pwl(0 0 50n 0 54n {small} 150n {small} 154n 0
+ {second} 0 {second+4n} {large} {second+100n} {large} {second+104n} 0)
vpd pd in 0
cpd in vdd 2p
rpd in vdd 100meg

* steady photocurrent
.param ambient_current=0
iamb vdd in dc {ambient_current}

* comparator input and routing
cload out 0 100f

* overload clamp
* The drawn clamp has no name of its own in the extraction, so its current is
* read from a copy outside the chain held at IN and FB, with no mismatch.
ecin cin 0 in 0 1
ecfb cfb 0 xdut.tiao 0 1
xclamp cd cin cin 0 sg13_lv_nmos w=2u l=0.13u ng=1 mm_ok=0
vclamp cd cfb 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out) i(vpd) i(vclamp)

* no tmax: the step grows between the pulses, and their breakpoints resolve the edges
tran 50n 5.35u
wrdata compression.dat v(out) i(vpd)

* clamp's share of the 16 uA pulse, in a window that repeats the second start
meas tran clamp_peak max i(vclamp) from=5.2u to=5.35u
meas tran large_peak max i(vpd) from=5.2u to=5.35u
let clamp_share_pct = 100 * clamp_peak / large_peak
echo "clamp_share_pct = $&clamp_share_pct"
.endc
.end
