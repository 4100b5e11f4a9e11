doctia block runs for the behavioural model fit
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

* Every copy but the ambient loop's holds the sink off.
* Each copy has a bias of its own. The pre-TIA couples into VB3 through its
* bleed sources, and a shared line would change its loop.

* pre-TIA closed, photodiode at IN, loaded by a post amplifier
xref ib vdd 0 bias_ref
xdist ib vb0 vb1 vb2 vb3 vb5 vdd 0 bias_dist
xpre in tiao tiao gl 0 vb3 vdd 0 pretia
ipd vdd in dc 0 ac 0
cpd in vdd 2p
rpd in vdd 100meg
xload tiao loadout loadout vb0 vb1 vb2 vdd 0 postamp
cloadout loadout 0 100f

* feedback network of a second pre-TIA, IN held at the rest level and FB driven
xnetref netib vdd 0 bias_ref
xnetdist netib netvb0 netvb1 netvb2 netvb3 netvb5 vdd 0 bias_dist
xnet netin nettiao netfb gl 0 netvb3 vdd 0 pretia
vnetin netin 0 dc 0.5
vnetfb netfb 0 dc 0.5 ac 0
cnet nettiao 0 190f ; post-amplifier input at 100 MHz, from the postamp_cin bench

* post amplifier driven from the pre-TIA rest level
xpostref postib vdd 0 bias_ref
xpostdist postib postvb0 postvb1 postvb2 postvb3 postvb5 vdd 0 bias_dist
xpost postin out out postvb0 postvb1 postvb2 vdd 0 postamp
vpostin postin 0 dc 0.4 ac 0 pulse(0.4 0.4 20n 4n 4n 96n 1)
cout out 0 100f

* pre-TIA with the ambient loop closed under a steady 5 uA
* The model takes the loop's corner from the high range alone, so the low
* range's run leaves this copy out and keeps its time.
.if (low_range == 0)
xambref ambib vdd 0 bias_ref
xambdist ambib ambvb0 ambvb1 ambvb2 ambvb3 ambvb5 vdd 0 bias_dist
xambpre ambin ambtiao ambtiao gl ambgate ambvb3 vdd 0 pretia
xamb ambin ambtiao ambtiao gl hold acq ambgate ambsettled ambvb5 vdd 0 ambient
iamb vdd ambin dc 5u ac 0
cambpd ambin vdd 2p
rambpd ambin vdd 100meg
cambtiao ambtiao 0 190f ; post-amplifier input, as at cnet
.endif

* whole chain with its own bias, for the transistor bandwidth
xchain chainin chainout gl hold acq settled vdd 0 doctia
ichain vdd chainin dc 0 ac 0
cchain chainin vdd 2p
rchain chainin vdd 100meg
cchainout chainout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* rest levels, then every copy is biased from them
op
let in_rest = v(in)
let tiao_rest = v(tiao)
alter vnetin dc = $&in_rest
alter vnetfb dc = $&tiao_rest
alter vpostin dc = $&tiao_rest
op
let in_rest = v(in)
let tiao_rest = v(tiao)
let out_rest = v(out)
let net_in_current = i(vnetin)
wrdata model_op.dat in_rest tiao_rest out_rest net_in_current
let step_low = tiao_rest - 0.4
set rest_level = "$&tiao_rest"
set low_level = "$&step_low"

* the low range reaches the floor of TIAO at four times the current
let dc_top = 20u * (1 + 3 * (v(gl) gt v(vdd) / 2))
set dc_top = "$&dc_top"
let high_range = v(gl) lt v(vdd) / 2
set high_range = "$&high_range"

* photocurrent into the pre-TIA and the chain
alter ipd ac = 1
alter ichain ac = 1
ac dec 40 1k 3g
let zpre = v(tiao)
let zchain = v(chainout)
wrdata model_zpre.dat zpre
wrdata model_chain.dat zchain
alter ipd ac = 0
alter ichain ac = 0

* ambient loop's high pass
if $high_range
  alter iamb ac = 1
  ac dec 40 10 10meg
  let zamb = v(ambtiao)
  wrdata model_ambient.dat zamb
  alter iamb ac = 0
end

* feedback network admittance, IN current per volt at FB
alter vnetfb ac = 1
ac dec 40 1k 3g
let ynet = i(vnetin)
wrdata model_net.dat ynet
alter vnetfb ac = 0

* post amplifier
alter vpostin ac = 1
ac dec 40 1k 3g
let hpost = v(out)
wrdata model_post.dat hpost
alter vpostin ac = 0

* input-referred noise of the pre-TIA
alter ipd ac = 1
* the spectrum is the plot before the integrated one
noise v(tiao) ipd dec 20 100k 1g
setplot previous
wrdata model_noise.dat inoise_spectrum
alter ipd ac = 0

* static transfer: pre-TIA against dc photocurrent, post amplifier against its input
dc ipd 0 $dc_top 0.1u
let tiao_dc = v(tiao)
wrdata model_dc_pre.dat tiao_dc
dc vpostin 0 1 5m
let out_dc = v(out)
wrdata model_dc_post.dat out_dc

* The post amplifier's floor under a fast input step lies below the knee of its
* static transfer, which runs at unity gain with the input pair near ground.
alter @vpostin[pulse] = [ $rest_level $low_level 20n 4n 4n 96n 1 ]
tran 0.1n 150n 0 0.1n
let out_step = v(out)
wrdata model_step_post.dat out_step
.endc
.end
