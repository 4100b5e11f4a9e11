doctia response to a 2 uA, 100 ns photocurrent pulse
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

* photodiode, pulse starts at 50 ns
.param photocurrent=2u
ipd vdd in dc 0 pulse(0 {photocurrent} 50n 4n 4n 96n 1)
cpd in vdd 2p
rpd in vdd 100meg

* steady photocurrent
.param ambient_current=0
iamb vdd in dc {ambient_current}

* comparator input and routing
cload out 0 100f

* post-amplifier cascode mirror
* The drawn mirror is split into fingers with new names, so each device's vdsat
* is read from a copy outside the chain held at the device's own terminal
* voltages, with no mismatch of its own (mm_ok=0). The copy leaves out the
* device's own threshold offset, about 1 mV of vdsat at one sigma.
e4d r4d 0 xdut.xpost.foot1 0 1
e4g r4g 0 xdut.xpost.diode 0 1
xr4 r4d r4g 0 0 sg13_lv_nmos w=13u l=0.2u ng=4 mm_ok=0
e5d r5d 0 xdut.xpost.foot2 0 1
xr5 r5d r4g 0 0 sg13_lv_nmos w=13u l=0.2u ng=4 mm_ok=0
e6g r6g 0 xdut.vb1 0 1
xr6 r4g r6g r4d 0 sg13_lv_nmos w=200u l=0.5u ng=40 mm_ok=0
e7d r7d 0 xdut.xpost.stage1 0 1
xr7 r7d r6g r5d 0 sg13_lv_nmos w=200u l=0.5u ng=40 mm_ok=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out) v(vdd) v(xdut.tiao) v(xdut.xpost.tail) v(xdut.xpost.stage2)
save v(xdut.xpost.foot1) v(xdut.xpost.foot2) v(xdut.xpost.diode) v(xdut.xpost.stage1)

* The kit's sg13_lv_nmos is a subcircuit around a psp instance named
* nsg13_lv_nmos, so its operating point is read as @n.<path>.nsg13_lv_nmos[...].
save @n.xr4.nsg13_lv_nmos[vdss] @n.xr5.nsg13_lv_nmos[vdss] @n.xr6.nsg13_lv_nmos[vdss] @n.xr7.nsg13_lv_nmos[vdss]

tran 0.05n 260n 0 0.1n

let tail_vsd = v(vdd) - v(xdut.xpost.tail)
let load_vsd = v(vdd) - v(xdut.xpost.stage2)
let margin_xm4 = v(xdut.xpost.foot1) - @n.xr4.nsg13_lv_nmos[vdss]
let margin_xm5 = v(xdut.xpost.foot2) - @n.xr5.nsg13_lv_nmos[vdss]
let margin_xm6 = v(xdut.xpost.diode) - v(xdut.xpost.foot1) - @n.xr6.nsg13_lv_nmos[vdss]
let margin_xm7 = v(xdut.xpost.stage1) - v(xdut.xpost.foot2) - @n.xr7.nsg13_lv_nmos[vdss]
wrdata pulse.dat v(out) v(xdut.tiao) tail_vsd load_vsd margin_xm4 margin_xm5 margin_xm6 margin_xm7
.endc
.end
