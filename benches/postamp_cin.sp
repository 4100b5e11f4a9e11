post amplifier input capacitance, the load that the pre-TIA drives on TIAO
.include ../circuits/doctia.spice

vdd vdd 0 {vdd}
xpost tiao out out vb0 vb1 vb2 vdd 0 postamp
xref ib vdd 0 bias_ref
xdist ib vb0 vb1 vb2 vb3 vb5 vdd 0 bias_dist
cload out 0 100f

* TIAO held at the pre-TIA's rest level, 0.4 V
vin tiao 0 dc 0.4 ac 1

.control
set num_threads=1
op
let vq = v(tiao)
ac lin 3 10meg 100meg
let y = -i(vin)
let c = imag(y)/(2*pi*frequency)
meas ac c_10mhz find c at=10meg
meas ac c_100mhz find c at=100meg
let cin_ff = c_100mhz*1e15
let cin_10mhz_ff = c_10mhz*1e15
print cin_ff cin_10mhz_ff
.endc
.end
