TIAO after a 50 uA, 100 ns overload between shots, with the ambient loop active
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

xdut in out gl hold acq settled vdd 0 doctia
cpd in vdd 2p
rpd in vdd 100meg
cload out 0 100f

* steady photocurrent and the overload at 5 us
.param ambient_current=20u overload=50u
iamb vdd in dc {ambient_current}
iovl vdd in dc 0 pulse(0 {overload} 5u 4n 4n 96n 1)

* forced operating point: the reference's live state, near its tt levels
.nodeset v(xdut.xref.pgate)=0.7 v(xdut.xref.ngate)=0.3 v(xdut.xref.cascode)=0.65 v(xdut.amb)=0.5

.control
set num_threads=1
option numdgt=7
save v(xdut.tiao)
tran 2n 10u 0 10n
meas tran tiao_rest avg v(xdut.tiao) from=4u to=4.99u
meas tran tiao_after find v(xdut.tiao) at=7.104u
let overload_shift_mv = 1e3 * (tiao_after - tiao_rest)
echo "overload_shift_mv = $&overload_shift_mv"
.endc
.end
