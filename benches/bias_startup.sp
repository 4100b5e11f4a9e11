bias reference and distribution start-up from a supply ramped from 0 V
.include ../circuits/bias_ref.spice
.include ../circuits/bias_dist.spice

.param start=1 ramp=100n
vdd vdd 0 dc {vdd} pwl(0 {start*vdd} {ramp} {vdd})

* reference and distribution with an ammeter in IB
xref ibref vdd 0 bias_ref
vsense ibref ib 0
xdist ib vb0 vb1 vb2 vb3 vb5 vdd 0 bias_dist

* one unit device on each gate line, drains held by ammeters
xp0 d0 vb0 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
vp0 d0 0 0.4
xp1 d1 vb1 s1 0 sg13_lv_nmos w=200u l=0.5u ng=40
vs1 s1 0 0.2
vp1 d1 0 0.6
xp2 d2 vb2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
vp2 d2 0 0.6
xp3 d3 vb3 vdd vdd sg13_lv_pmos w=4u l=2u ng=1
vp3 d3 0 0.4

* live state of the reference for the first operating point
.nodeset v(xref.pgate)=0.7 v(xref.ngate)=0.3 v(xref.cascode)=0.65

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) i(vsense) i(vp0) i(vp1) i(vp2) i(vp3)

* operating point: the end of a long run at the full supply from the forced
* live state, because a failed op would silently fall back to a transient one
tran 50n 40u
wrdata bias_startup_op.dat i(vsense) i(vp0) i(vp1) i(vp2) i(vp3)

* both ramps from 0 V on every node
alterparam start=0
reset
tran 2n 8u 0 5n uic
wrdata bias_startup_fast.dat v(vdd) i(vsense) i(vp0) i(vp1) i(vp2) i(vp3)

alterparam ramp=20u
reset
tran 10n 30u 0 20n uic
wrdata bias_startup_slow.dat v(vdd) i(vsense) i(vp0) i(vp1) i(vp2) i(vp3)
.endc
.end
