doctia settling after a change of gain range, high to low and back
.include ../circuits/doctia.spice

vdd vdd 0 {vdd}

* range select through a kit buffer, its input stepped with 1 ns edges:
* high range, low range from tlow, high range again from thigh
.param tlow=5.2u thigh=13.3u
vgl glset 0 pwl(0 0 {tlow} 0 {tlow+1n} {vdd} {thigh} {vdd} {thigh+1n} 0)
xgl gl glset vdd 0 sg13g2_buf_1

xdut in out gl vdd 0 doctia

* photodiode, 2 uA at 50 ns, 8 uA and 2 uA 3 us after each step
* Each step comes 5 us after the pulse before it, so that pulse's tail is down to
* a few tenths of a mV. The post line repeats the three pulse starts.
.param first=50n second={tlow+3u} third={thigh+3u}
ipd vdd in dc 0 pwl(0 0 {first} 0 {first+4n} 2u {first+100n} 2u {first+104n} 0
+ {second} 0 {second+4n} 8u {second+100n} 8u {second+104n} 0
+ {third} 0 {third+4n} 2u {third+100n} 2u {third+104n} 0)
cpd in vdd 2p
rpd in vdd 100meg

* comparator input and routing
cload out 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out) v(gl)

* no tmax: the step grows after each edge, and the edges' breakpoints resolve them
tran 50n 16.5u
wrdata range_change.dat v(out) v(gl)
.endc
.end
