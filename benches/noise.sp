doctia input-referred noise current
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

xdut in out gl hold acq settled vdd 0 doctia

* photodiode
ipd vdd in dc 0 ac 1
cpd in vdd 2p
rpd in vdd 100meg

* steady photocurrent
.param ambient_current=0
iamb vdd in dc {ambient_current}
cload out 0 100f

* lone rppd of the size of RF2, to show that the kit's poly resistor is noisy
xrt rt 0 0 rppd w=1u l=154.56u b=0
irt 0 rt dc 1u ac 1
btemp tk 0 v=temper+273.15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
noise v(out) ipd dec 40 100k 1g
setplot noise1
wrdata noise.dat inoise_spectrum

* rppd thermal noise check
op
let kelvin = v(tk)
let ohms = v(rt)/1u
set kelvin = "$&kelvin"
set ohms = "$&ohms"
noise v(rt) irt lin 2 1meg 2meg
setplot noise3
let ratio = inoise_spectrum[0]^2 * $ohms / (4 * 1.380649e-23 * $kelvin)
echo "rppd_ohms = $ohms"
echo "rppd_thermal_ratio = $&ratio"
.endc
.end
