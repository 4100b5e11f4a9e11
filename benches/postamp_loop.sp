post amplifier loop gain, the drawn block alone, broken between OUT and FB
.include ../circuits/bias_ref.spice
.include ../circuits/bias_dist.spice

vdd vdd 0 {vdd}
xref ib vdd 0 bias_ref
xdist ib vb0 vb1 vb2 vb3 vb5 vdd 0 bias_dist

* pre-TIA rest level
* A self-biased copy of one pre-TIA stage with its load and bleed source, so
* VQ moves with the corner as the chain's does.
xrq vdd vq 0 rppd w=4u l=26.75u b=0
xmq vq vq 0 0 sg13_lv_nmos w=88u l=0.3u ng=16
xmb vq vb3 vdd vdd sg13_lv_pmos w=24u l=2u ng=6

* TIAO's output impedance
* TIAO showed 684 Ohm at 180 MHz, the post amplifier's crossover at tt, in a
* hand run on the chain netlists of run U. That impedance rises with frequency
* like an inductor, which a resistor does not, so on the same netlists this
* bench read 63.9 deg at ff_cold against the chain's 61.0 deg.
evq tiao_rest 0 vq 0 1
rtiao tiao_rest inp 680

xpost inp out fb vb0 vb1 vb2 vdd 0 postamp
cload out 0 100f

* double injection: series voltage, then shunt current
vinj fb out dc 0 ac 0
iinj 0 fb dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vq_v = v(vq)
let out_v = v(out)
print vq_v out_v
alter vinj ac = 1
ac dec 50 1k 10g
let tv = -v(out)/v(fb)
alter vinj ac = 0
alter iinj ac = 1
ac dec 50 1k 10g
let ti = i(vinj)/(1 - i(vinj))
let tv2 = ac1.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
wrdata postloop.dat t
.endc
.end
