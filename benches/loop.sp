pre-TIA loop gain, broken between TIAO and FB
.include ../circuits/doctia.spice

vdd vdd 0 {vdd}

* range select through a kit buffer
.param low_range=0

* photodiode capacitance, swept for the datasheet
.param cdiode=2p
vgl glset 0 {low_range*vdd}
xgl gl glset vdd 0 sg13g2_buf_1

* ambient loop controls through kit buffers
.param hold=0 acq=0 ambient_current=0
vhold holdset 0 {hold*vdd}
xhold hold holdset vdd 0 sg13g2_buf_1
vacq acqset 0 {acq*vdd}
xacq acq acqset vdd 0 sg13g2_buf_1

* the chain of doctia with the pre-TIA loop opened at TIAO
xpre in tiao fb gl amb vb3 vdd 0 pretia
xamb in tiao tiao gl hold acq amb settled vb5 vdd 0 ambient
xpost tiao out out vb0 vb1 vb2 vdd 0 postamp
xref ib vdd 0 bias_ref
xdist ib vb0 vb1 vb2 vb3 vb5 vdd 0 bias_dist
cpd in vdd {cdiode}
rpd in vdd 100meg
iamb vdd in dc {ambient_current}
cload out 0 100f

* AMB's start for the operating point, as in ambloop
.param amb_start={ambient_current > 0 ? 0.3 + 0.25*sqrt(ambient_current/20u) : 0.012}
.nodeset v(amb)={amb_start}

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
