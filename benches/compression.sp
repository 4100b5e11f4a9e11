doctia compression in the low range, an 8 uA and then a 16 uA photocurrent pulse
.include ../circuits/doctia.spice

vdd vdd 0 {vdd}

* low range, GL high through a kit buffer
vgl glset 0 {vdd}
xgl gl glset vdd 0 sg13g2_buf_1

xdut in out gl vdd 0 doctia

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

* comparator input and routing
cload out 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out) i(vpd)

* no tmax: the step grows between the pulses, and their breakpoints resolve the edges
tran 50n 5.35u
wrdata compression.dat v(out) i(vpd)
.endc
.end
