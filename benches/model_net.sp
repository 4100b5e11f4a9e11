doctia feedback network block run for the behavioural model fit
.include ../circuits/doctia.spice

vdd vdd 0 {vdd}

* range select through a kit buffer
.param low_range=0
vgl glset 0 {low_range*vdd}
xgl gl glset vdd 0 sg13g2_buf_1

* IN held and FB driven at the rest levels of model_rest.sp
.param in_rest=0.5
.param tiao_rest=0.5
xnetref netib vdd 0 bias_ref
xnetdist netib netvb0 netvb1 netvb2 netvb3 netvb5 vdd 0 bias_dist
xnet netin nettiao netfb gl 0 netvb3 vdd 0 pretia
vnetin netin 0 dc {in_rest}
vnetfb netfb 0 dc {tiao_rest} ac 1
cnet nettiao 0 190f ; post-amplifier input at 100 MHz, from the postamp_cin bench

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* IN current per volt at FB
ac dec 40 1k 3g
let ynet = i(vnetin)
wrdata model_net.dat ynet
.endc
.end
