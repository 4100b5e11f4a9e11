doctia post amplifier block run for the behavioural model fit
.include ../circuits/doctia.spice

vdd vdd 0 {vdd}

* driven from TIAO's rest level of model_rest.sp
.param tiao_rest=0.4
xpostref postib vdd 0 bias_ref
xpostdist postib postvb0 postvb1 postvb2 postvb3 postvb5 vdd 0 bias_dist
xpost postin out out postvb0 postvb1 postvb2 vdd 0 postamp
vpostin postin 0 dc {tiao_rest} ac 1 pulse({tiao_rest} {tiao_rest-0.4} 20n 4n 4n 96n 1)
cout out 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let out_rest = v(out)
wrdata model_out_rest.dat out_rest

ac dec 40 1k 3g
let hpost = v(out)
wrdata model_post.dat hpost

* static transfer against the input
dc vpostin 0 1 5m
let out_dc = v(out)
wrdata model_dc_post.dat out_dc

* The floor under a fast input step lies below the knee of the static
* transfer, which runs at unity gain with the input pair near ground.
tran 0.1n 150n 0 0.1n
let out_step = v(out)
wrdata model_step_post.dat out_step
.endc
.end
