.subckt bias_ref IB VDD VSS

* beta multiplier core, k = 8
xm1 ngate ngate VSS VSS sg13_lv_nmos w=5u l=2u ng=1 ; unit device, about 5 ua in weak inversion
xm2 inner ngate rsrc VSS sg13_lv_nmos w=40u l=2u ng=8 ; 8 x xm1, ln 8 sets the rsrc drop
xr1 rsrc VSS VSS rppd w=1u l=73u b=0 ; 19 kohm, 5 ua per branch at tt

* nmos cascodes
* the halo nmos keeps a poor output resistance even at l = 2u, and any drain-induced shift of xm2 lands
* straight on the 70 to 140 mv across xr1. xm2 is cascoded for that reason, which brings the supply
* sensitivity of IB from several percent to about 1.5% over 1.08 to 1.32 v.
xm1c cascode cascode ngate VSS sg13_lv_nmos w=5u l=2u ng=1 ; stacked diode, biases xm2c
xm2c pgate cascode inner VSS sg13_lv_nmos w=40u l=2u ng=8 ; same density as xm1c, holds xm2 drain near ngate + 0.1 v

* pmos mirror
xm3 pgate pgate VDD VDD sg13_lv_pmos w=36u l=6u ng=2 ; long for output resistance, low vsg for 1.08 v
xm4 cascode pgate VDD VDD sg13_lv_pmos w=36u l=6u ng=2 ; matches xm3

* output mirror
xm5 IB pgate VDD VDD sg13_lv_pmos w=144u l=6u ng=8 ; 4 x xm3 for 20 ua

* start-up
* kick sits high while ngate is dead and xm8 pulls pgate down. once ngate is live xm7 holds kick near VSS.
* xm8 returns to rsrc rather than VSS, so its gate sits below its source in operation and its leakage
* into pgate stays near 1 na at ff_hot (50 na with the source on VSS).
xm6 kick VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 ; weak pull-up, the only standing start-up current
xm7 kick ngate VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ; tracks xm1, sinks 5 x the pull-up once live
xm8 pgate kick rsrc VSS sg13_lv_nmos w=1u l=0.5u ng=1 ; pulls pgate down until the mirror carries current

.ends bias_ref
