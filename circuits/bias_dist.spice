.subckt bias_dist IB VB0 VB1 VB2 VB3 VDD VSS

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
* xm7 runs about 7 times denser than the postamp cascodes, which sets the
* mirror bottoms' vds to about 0.17 to 0.22 V. Its short l makes VB1 fall
* with temperature like the mirror's vgs; at l = 0.5 um VB1 rose by 90 mV
* from ff_cold to ff_hot and pushed the cascodes out of saturation.
xm6 VB1 VB0 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 ; one vb0 unit
xm7 VB1 VB1 VSS VSS sg13_lv_nmos w=2.4u l=0.2u ng=1 ; narrow diode

* pre-TIA bleed gate
xm8 VB3 IB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 ; 1:1 copy of xm1
xm9 VB3 VB3 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ; vb3 unit, long for low noise and drain capacitance in the bleeds
xc3 VB3 VDD cap_cmim w=20u l=20u ; 600 fF holds vsg of the bleeds through supply steps and drain kicks

.ends bias_dist
