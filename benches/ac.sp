doctia transimpedance against frequency
.include ../circuits/doctia.spice

vdd vdd 0 {vdd}

* range select through a kit buffer
.param low_range=0

* photodiode capacitance, swept for the datasheet
.param cdiode=2p
vgl glset 0 {low_range*vdd}
xgl gl glset vdd 0 sg13g2_buf_1

* ambient loop controls through kit buffers
.param hold=0 acq=0
vhold holdset 0 {hold*vdd}
xhold hold holdset vdd 0 sg13g2_buf_1
vacq acqset 0 {acq*vdd}
xacq acq acqset vdd 0 sg13g2_buf_1

xdut in out gl hold acq settled vdd 0 doctia

* photodiode
ipd vdd in dc 0 ac 1
cpd in vdd {cdiode}
rpd in vdd 100meg

* steady photocurrent
.param ambient_current=0
iamb vdd in dc {ambient_current}

* comparator input and routing
cload out 0 100f

* the reference's live state near its tt levels, and the range select inverters
* at their logic levels, so the operating point converges without a transient
.nodeset v(xdut.xref.pgate)=0.7 v(xdut.xref.ngate)=0.3 v(xdut.xref.cascode)=0.65
.nodeset v(xdut.xpre.lo)={low_range*vdd} v(xdut.xpre.lo_b)={vdd-low_range*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 50 1k 3g
let zt = v(out)
wrdata ac.dat zt
.endc
.end
