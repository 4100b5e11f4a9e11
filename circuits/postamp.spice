.subckt postamp INP OUT FB VB0 VB1 VB2 VDD VSS

* input pair, each well on its own common source
xm1 stage1 INP tail tail sg13_lv_pmos w=144u l=0.5u ng=16 ; weak inversion, 9 um fingers keep vsg low at ss_cold
xm2 diode inn tail tail sg13_lv_pmos w=144u l=0.5u ng=16 ; matched to xm1
xm3 tail VB0 VDD VDD sg13_lv_pmos w=160u l=0.5u ng=40 ; 10 vb0 units, 0.2 mA

* low-voltage cascode mirror
* At ff_hot the bottoms' vgs barely covers the vdsat of a bottom and a cascode,
* so these four are sized together with the VB1 diode in bias_dist (pulse bench,
* mirror_margin_mv).
xm4 foot1 diode VSS VSS sg13_lv_nmos w=17u l=0.2u ng=4 ; short l lifts vgs and lowers vdsat so the cascode fits under it
xm5 foot2 diode VSS VSS sg13_lv_nmos w=17u l=0.2u ng=4 ; matched to xm4
xm6 diode VB1 foot1 VSS sg13_lv_nmos w=200u l=0.5u ng=40 ; wide for a low vdsat, in saturation at ff_hot
xm7 stage1 VB1 foot2 VSS sg13_lv_nmos w=200u l=0.5u ng=40 ; matched to xm6

* second stage
xm8 stage2 stage1 VSS VSS sg13_lv_nmos w=36u l=0.3u ng=9 ; stage1 rests 0 to 46 mV under the diode level
xm9 stage2 VB0 VDD VDD sg13_lv_pmos w=240u l=0.5u ng=60 ; 15 vb0 units, 0.3 mA

* miller compensation
* Rz is set well above 1/gm of xm8 on purpose. Its left-half-plane zero near
* 400 MHz cancels part of the follower and mirror lag at ff_hot.
xcc stage2 zero cap_cmim w=18u l=18u ; 486 fF, 60 deg at ff_cold with the bias of bias_ref and the wide cascodes
xrz zero stage1 VSS rppd w=1u l=4.5u b=0 ; about 1.2 kOhm

* output follower and sink
xm10 VDD stage2 OUT VSS sg13_lv_nmos w=120u l=1u ng=12 ; weak inversion for gate headroom, narrower than 200u to keep ft
xm11 OUT VB2 VSS VSS sg13_lv_nmos w=60u l=0.5u ng=15 ; 15 vb2 units, 0.3 mA

* feedback network
* CF2 must equal C7 plus the inverting input's own capacitance (about 140 fF
* with the resistor ends), so the divider stays a MIM ratio above the RC corners.
xr8 FB inn VSS rppd w=1u l=155.5u b=0 ; 40 kOhm
xcf2 FB inn cap_cmim w=20u l=20u ; 603 fF, over 4 x the input capacitance
xr7 inn bypass VSS rppd w=1u l=155.5u b=0 ; equal to r8 for a midband gain of 2
xc7 inn bypass cap_cmim w=17.6u l=17.6u ; 465 fF, cf2 minus the input capacitance

* ac coupling, 38.4 pF
xcbp1 bypass VSS cap_cmim w=80u l=80u ; r7 x cbp of 1.54 us puts the low corner under 100 kHz at ff_cold
xcbp2 bypass VSS cap_cmim w=80u l=80u ; same
xcbp3 bypass VSS cap_cmim w=80u l=80u ; same
xcbp4 bypass VSS cap_cmim w=80u l=80u ; same

* estimated wire loads
cw1 tail VSS 5f
cw2 diode VSS 3f
cw3 stage1 VSS 3f
cw4 stage2 VSS 3f
cw5 inn VSS 3f
cw6 zero VSS 2f
cw7 bypass VSS 5f

.ends postamp
