doctia response to a 2 uA, 100 ns photocurrent pulse
.include ../circuits/doctia.spice

vdd vdd 0 {vdd}
xdut in out vdd 0 doctia

* photodiode, pulse starts at 50 ns
ipd vdd in dc 0 pulse(0 2u 50n 4n 4n 96n 1)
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
tran 0.05n 260n 0 0.1n
let tail_vsd = v(vdd) - v(xdut.xpost.tail)
let load_vsd = v(vdd) - v(xdut.xpost.stage2)
wrdata pulse.dat v(out) v(xdut.tiao) tail_vsd load_vsd
.endc
.end
