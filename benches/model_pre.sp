doctia pre-TIA block run for the behavioural model fit
.include ../circuits/doctia.spice

vdd vdd 0 {vdd}

* range select through a kit buffer
.param low_range=0
vgl glset 0 {low_range*vdd}
xgl gl glset vdd 0 sg13g2_buf_1

* pre-TIA closed, photodiode at IN, loaded by a post amplifier, sink off
xref ib vdd 0 bias_ref
xdist ib vb0 vb1 vb2 vb3 vb5 vdd 0 bias_dist
xpre in tiao tiao gl 0 vb3 vdd 0 pretia
ipd vdd in dc 0 ac 1
cpd in vdd 2p
rpd in vdd 100meg
xload tiao loadout loadout vb0 vb1 vb2 vdd 0 postamp
cloadout loadout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

op

* the low range reaches the floor of TIAO at four times the current
let dc_top = 20u * (1 + 3 * (v(gl) gt v(vdd) / 2))
set dc_top = "$&dc_top"

ac dec 40 1k 3g
let zpre = v(tiao)
wrdata model_zpre.dat zpre

* input-referred noise over 1 to 50 MHz
* the spectrum is the plot before the integrated one
noise v(tiao) ipd dec 20 1meg 100meg
setplot previous
wrdata model_noise.dat inoise_spectrum

* static transfer against dc photocurrent
dc ipd 0 $dc_top 0.1u
let tiao_dc = v(tiao)
wrdata model_dc_pre.dat tiao_dc
.endc
.end
