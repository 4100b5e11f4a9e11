* three-finger stage with a dummy and a bias device, in Magic's form
.subckt stage IN OUT VB VDD VSS
X0 OUT IN VSS VSS sg13_lv_nmos ad=1.045p pd=5.88u as=1.87p ps=11.68u w=5.5u l=0.3u pre_layout=0
X1 VSS IN OUT VSS sg13_lv_nmos ad=1.045p pd=5.88u as=1.045p ps=5.88u w=5.5u l=0.3u pre_layout=0
X2 OUT IN VSS VSS sg13_lv_nmos ad=1.045p pd=5.88u as=1.045p ps=5.88u w=5.5u l=0.3u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=5.5u l=0.3u pre_layout=0
X4 OUT VB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X5 VDD OUT VSS rppd l=26.75u w=4u b=0
X6 OUT IN VSS VSS sg13_lv_nmos ad=1.045p pd=5.88u as=1.045p ps=5.88u w=5.5u l=0.5u pre_layout=0
Cw0 OUT IN 1.2e-15
.ends
