.subckt bias_dist IB VB0 VB1 VB2 VB3 VB5 VDD VSS

* reference input
xm1 IB IB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 ; holds ib at 0.38 to 0.6 V over corners and current
xm2 VB0 IB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 ; 1:1 copy of xm1

* pmos unit, 20 uA
* The postamp tail (10 units) and second-stage load (15 units) repeat this
* device with the same l and 4 um fingers, so keep the three in step.
xm3 VB0 VB0 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 ; vb0 unit, low density for tail headroom at ss_cold

* sink gate
xm4 VB2 VB0 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 ; one vb0 unit
xm5 VB2 VB2 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ; vb2 unit, postamp sink is 15 of these

* cascode gate
* A copy of the post amplifier's cascode at its current density sits on a
* triode stack of bottom-length devices, so VB1 is the cascode's vgs plus a
* foot that follows the bottoms' threshold over corners. The stack is nine
* devices for area, which keeps VB1's offset near 1 mV at one sigma.
xm6 VB1 VB0 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 ; one vb0 unit
xm7 VB1 VB1 foot1 VSS sg13_lv_nmos w=40u l=0.5u ng=8 ; cascode copy, 5 um fingers at the cascodes' density
xm7a foot1 VB1 foot2 VSS sg13_lv_nmos w=14.3u l=0.2u ng=1 ; foot stack, w/l sets the bottoms' vds
xm7b foot2 VB1 foot3 VSS sg13_lv_nmos w=14.3u l=0.2u ng=1 ; same
xm7c foot3 VB1 foot4 VSS sg13_lv_nmos w=14.3u l=0.2u ng=1 ; same
xm7d foot4 VB1 foot5 VSS sg13_lv_nmos w=14.3u l=0.2u ng=1 ; same
xm7e foot5 VB1 foot6 VSS sg13_lv_nmos w=14.3u l=0.2u ng=1 ; same
xm7f foot6 VB1 foot7 VSS sg13_lv_nmos w=14.3u l=0.2u ng=1 ; same
xm7g foot7 VB1 foot8 VSS sg13_lv_nmos w=14.3u l=0.2u ng=1 ; same
xm7h foot8 VB1 foot9 VSS sg13_lv_nmos w=14.3u l=0.2u ng=1 ; same
xm7i foot9 VB1 VSS VSS sg13_lv_nmos w=14.3u l=0.2u ng=1 ; same

* pre-TIA bleed gate
xm8 VB3 IB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 ; 1:1 copy of xm1
xm9 VB3 VB3 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ; vb3 unit, long for low noise and drain capacitance in the bleeds
xc3 VB3 VDD cap_cmim w=20u l=20u ; 600 fF holds vsg of the bleeds through supply steps and drain kicks

* ambient block gate
xm10 VB5 IB VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 ; about 1/16 of ib, 1.25 uA
xm11 VB5 VB5 VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ; vb5 unit, the ambient block's sources repeat it

.ends bias_dist
