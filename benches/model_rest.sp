doctia pre-TIA rest levels for the model's block runs
.include ../circuits/doctia.spice

vdd vdd 0 {vdd}

* range select through a kit buffer
.param low_range=0
vgl glset 0 {low_range*vdd}
xgl gl glset vdd 0 sg13g2_buf_1

* pre-TIA closed with no photocurrent, sink off
xref ib vdd 0 bias_ref
xdist ib vb0 vb1 vb2 vb3 vb5 vdd 0 bias_dist
xpre in tiao tiao gl 0 vb3 vdd 0 pretia
rpd in vdd 100meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let in_rest = v(in)
let tiao_rest = v(tiao)
wrdata model_rest.dat in_rest tiao_rest
.endc
.end
