pre-TIA loop gain, the drawn block alone, broken between TIAO and FB
.include ../circuits/doctia.spice

vdd vdd 0 {vdd}

* range select through a kit buffer
.param low_range=0
vgl glset 0 {low_range*vdd}
xgl gl glset vdd 0 sg13g2_buf_1

* pre-TIA with its bias, the loop opened at TIAO
xpre in tiao fb gl 0 vb3 vdd 0 pretia
xref ib vdd 0 bias_ref
xdist ib vb0 vb1 vb2 vb3 vb5 vdd 0 bias_dist
cpd in vdd 2p
rpd in vdd 100meg

* post amplifier input, from the postamp_cin bench at 100 MHz
cpost tiao 0 190f

* double injection: series voltage, then shunt current
vinj fb tiao dc 0 ac 0
iinj 0 fb dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
alter vinj ac = 1
ac dec 50 100k 10g
let tv = -v(tiao)/v(fb)
alter vinj ac = 0
alter iinj ac = 1
ac dec 50 100k 10g
let ti = i(vinj)/(1 - i(vinj))
let tv2 = ac1.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
wrdata loop.dat t
.endc
.end
