.subckt postamp INP OUT FB VB0 VB1 VB2 VDD VSS

* input pair, each well on its own common source
xm1 stage1 INP tail tail sg13_lv_pmos w=144u l=0.5u ng=16 ; weak inversion, 9 um fingers keep vsg low at ss_cold
xm2 diode inn tail tail sg13_lv_pmos w=144u l=0.5u ng=16 ; matched to xm1
xm3 tail VB0 VDD VDD sg13_lv_pmos w=160u l=0.5u ng=40 ; 10 vb0 units, 0.2 mA

* low-voltage cascode mirror
* At ff_hot the bottoms' vgs must cover the vdsat of a bottom and a cascode with
* room for mismatch and the pulse edges, so these four are sized together with
* the VB1 replica in bias_dist (pulse bench, mirror_margin_mv).
xm4 foot1 diode VSS VSS sg13_lv_nmos w=13u l=0.2u ng=4 ; dense and short, vgs about 40 mV over the vdsat pair at ff_hot
xm5 foot2 diode VSS VSS sg13_lv_nmos w=13u l=0.2u ng=4 ; matched to xm4
xm6 diode VB1 foot1 VSS sg13_lv_nmos w=200u l=0.5u ng=40 ; wide for a low vdsat, in saturation at ff_hot
xm7 stage1 VB1 foot2 VSS sg13_lv_nmos w=200u l=0.5u ng=40 ; matched to xm6

* second stage
xm8 stage2 stage1 VSS VSS sg13_lv_nmos w=36u l=0.15u ng=9 ; short l lifts stage1's rest level by its threshold for the output cascode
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
* Both are arrays of one 3.94 um unit (23.9 fF), listed one by one so that each
* unit draws its own mismatch.
xr8 FB inn VSS rppd w=1u l=155.5u b=0 ; 40 kOhm, drawn as five series units
xr7 inn bypass VSS rppd w=1u l=155.5u b=0 ; equal to r8 for a midband gain of 2
xcf2_1 FB inn cap_cmim w=3.94u l=3.94u ; 25 units, 598 fF
xcf2_2 FB inn cap_cmim w=3.94u l=3.94u
xcf2_3 FB inn cap_cmim w=3.94u l=3.94u
xcf2_4 FB inn cap_cmim w=3.94u l=3.94u
xcf2_5 FB inn cap_cmim w=3.94u l=3.94u
xcf2_6 FB inn cap_cmim w=3.94u l=3.94u
xcf2_7 FB inn cap_cmim w=3.94u l=3.94u
xcf2_8 FB inn cap_cmim w=3.94u l=3.94u
xcf2_9 FB inn cap_cmim w=3.94u l=3.94u
xcf2_10 FB inn cap_cmim w=3.94u l=3.94u
xcf2_11 FB inn cap_cmim w=3.94u l=3.94u
xcf2_12 FB inn cap_cmim w=3.94u l=3.94u
xcf2_13 FB inn cap_cmim w=3.94u l=3.94u
xcf2_14 FB inn cap_cmim w=3.94u l=3.94u
xcf2_15 FB inn cap_cmim w=3.94u l=3.94u
xcf2_16 FB inn cap_cmim w=3.94u l=3.94u
xcf2_17 FB inn cap_cmim w=3.94u l=3.94u
xcf2_18 FB inn cap_cmim w=3.94u l=3.94u
xcf2_19 FB inn cap_cmim w=3.94u l=3.94u
xcf2_20 FB inn cap_cmim w=3.94u l=3.94u
xcf2_21 FB inn cap_cmim w=3.94u l=3.94u
xcf2_22 FB inn cap_cmim w=3.94u l=3.94u
xcf2_23 FB inn cap_cmim w=3.94u l=3.94u
xcf2_24 FB inn cap_cmim w=3.94u l=3.94u
xcf2_25 FB inn cap_cmim w=3.94u l=3.94u
xc7_1 inn bypass cap_cmim w=3.94u l=3.94u ; 19 units, 454 fF, cf2 less the input capacitance
xc7_2 inn bypass cap_cmim w=3.94u l=3.94u
xc7_3 inn bypass cap_cmim w=3.94u l=3.94u
xc7_4 inn bypass cap_cmim w=3.94u l=3.94u
xc7_5 inn bypass cap_cmim w=3.94u l=3.94u
xc7_6 inn bypass cap_cmim w=3.94u l=3.94u
xc7_7 inn bypass cap_cmim w=3.94u l=3.94u
xc7_8 inn bypass cap_cmim w=3.94u l=3.94u
xc7_9 inn bypass cap_cmim w=3.94u l=3.94u
xc7_10 inn bypass cap_cmim w=3.94u l=3.94u
xc7_11 inn bypass cap_cmim w=3.94u l=3.94u
xc7_12 inn bypass cap_cmim w=3.94u l=3.94u
xc7_13 inn bypass cap_cmim w=3.94u l=3.94u
xc7_14 inn bypass cap_cmim w=3.94u l=3.94u
xc7_15 inn bypass cap_cmim w=3.94u l=3.94u
xc7_16 inn bypass cap_cmim w=3.94u l=3.94u
xc7_17 inn bypass cap_cmim w=3.94u l=3.94u
xc7_18 inn bypass cap_cmim w=3.94u l=3.94u
xc7_19 inn bypass cap_cmim w=3.94u l=3.94u

* ac coupling, 38.4 pF
* Six units, because the kit allows at most 5625 um2 of MIM in one device.
xcbp1 bypass VSS cap_cmim w=80u l=53.32u ; r7 x cbp of 1.54 us puts the low corner under 100 kHz at ff_cold
xcbp2 bypass VSS cap_cmim w=80u l=53.32u
xcbp3 bypass VSS cap_cmim w=80u l=53.32u
xcbp4 bypass VSS cap_cmim w=80u l=53.32u
xcbp5 bypass VSS cap_cmim w=80u l=53.32u
xcbp6 bypass VSS cap_cmim w=80u l=53.32u

.ends postamp
