doctia response to a 2 uA, 100 ns photocurrent pulse
.include ../circuits/doctia.spice

vdd vdd 0 {vdd}

* range select through a kit buffer
.param low_range=0
vgl glset 0 {low_range*vdd}
xgl gl glset vdd 0 sg13g2_buf_1

xdut in out gl vdd 0 doctia

* photodiode, pulse starts at 50 ns
.param photocurrent=2u
ipd vdd in dc 0 pulse(0 {photocurrent} 50n 4n 4n 96n 1)
cpd in vdd 2p
rpd in vdd 100meg

* comparator input and routing
cload out 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out) v(vdd) v(xdut.tiao) v(xdut.xpost.tail) v(xdut.xpost.stage2)

* post-amplifier cascode mirror
* The kit's sg13_lv_nmos is a subcircuit around a psp instance named
* nsg13_lv_nmos, so its operating point is read as @n.<path>.nsg13_lv_nmos[...].
save @n.xdut.xpost.xm4.nsg13_lv_nmos[vds] @n.xdut.xpost.xm4.nsg13_lv_nmos[vdss]
save @n.xdut.xpost.xm5.nsg13_lv_nmos[vds] @n.xdut.xpost.xm5.nsg13_lv_nmos[vdss]
save @n.xdut.xpost.xm6.nsg13_lv_nmos[vds] @n.xdut.xpost.xm6.nsg13_lv_nmos[vdss]
save @n.xdut.xpost.xm7.nsg13_lv_nmos[vds] @n.xdut.xpost.xm7.nsg13_lv_nmos[vdss]

tran 0.05n 260n 0 0.1n

let tail_vsd = v(vdd) - v(xdut.xpost.tail)
let load_vsd = v(vdd) - v(xdut.xpost.stage2)
let margin_xm4 = @n.xdut.xpost.xm4.nsg13_lv_nmos[vds] - @n.xdut.xpost.xm4.nsg13_lv_nmos[vdss]
let margin_xm5 = @n.xdut.xpost.xm5.nsg13_lv_nmos[vds] - @n.xdut.xpost.xm5.nsg13_lv_nmos[vdss]
let margin_xm6 = @n.xdut.xpost.xm6.nsg13_lv_nmos[vds] - @n.xdut.xpost.xm6.nsg13_lv_nmos[vdss]
let margin_xm7 = @n.xdut.xpost.xm7.nsg13_lv_nmos[vds] - @n.xdut.xpost.xm7.nsg13_lv_nmos[vdss]
wrdata pulse.dat v(out) v(xdut.tiao) tail_vsd load_vsd margin_xm4 margin_xm5 margin_xm6 margin_xm7
.endc
.end
