ambient loop gain, broken between the ambient block's output and MA's gate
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

* the chain of doctia with the ambient loop opened at AMB
xpre in tiao tiao gl ambg vb3 vdd 0 pretia
xamb in tiao tiao gl hold acq ambo settled vb5 vdd 0 ambient
xpost tiao out out vb0 vb1 vb2 vdd 0 postamp
xref ib vdd 0 bias_ref
xdist ib vb0 vb1 vb2 vb3 vb5 vdd 0 bias_dist
cpd in vdd 2p
rpd in vdd 100meg
cload out 0 100f

* steady photocurrent
.param ambient_current=0.5u
iamb vdd in dc {ambient_current}

* double injection: series voltage, then shunt current
vinj ambg ambo dc 0 ac 0
iinj 0 ambg dc 0 ac 0

* forced operating point: the reference's live state, near its tt levels; AMB near
* MA's gate voltage for the light (0.32 V at 0.5 uA, 0.55 V at 20 uA, ss_cold) and the
* integrator's input side near the input's rest level (doc/failures.rst)
.param amb_start={ambient_current > 0 ? 0.3 + 0.25*sqrt(ambient_current/20u) : 0.012}
.nodeset v(xref.pgate)=0.7 v(xref.ngate)=0.3 v(xref.cascode)=0.65 v(ambo)={amb_start} v(ambg)={amb_start}
.nodeset v(xamb.vm)=0.4 v(xamb.rf)=0.4 v(xamb.fbf)=0.4 v(xamb.sp)=0.4 v(xamb.sn)=0.4 v(xamb.sa)=0.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* settled V(FB) - V(IN), the amplifier's offset as the loop holds it
op
let sense_mv = 1e3 * (v(tiao) - v(in))
echo "sense_mv = $&sense_mv"

alter vinj ac = 1
ac dec 40 10 100meg
let tv = -v(ambo)/v(ambg)
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 100meg
let ti = i(vinj)/(1 - i(vinj))
let tv2 = ac1.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
wrdata ambloop.dat t
.endc
.end
