.subckt ambient IN FB TIAO GL HOLD ACQ AMB SETTLED VB5 VDD VSS

* sensing
* RS1 and RS2 carry no dc, so sp and sn are V(IN) and V(FB) filtered by 10 us.
* The long filter keeps the clamp's lift of IN in an overload out of AMB, which
* follows sp one to one while the integrator holds. RB1 and RB2 shorten it to
* 0.5 us while ACQ is high, or sp would lag IN through the acquisition.
xrs11 IN rs1_1 VSS rhigh w=0.5u l=84.5u b=0 ; 2 MOhm in eight units, 4 fF and under 0.1 pA/rtHz into IN
xrs12 rs1_1 rs1_2 VSS rhigh w=0.5u l=84.5u b=0
xrs13 rs1_2 rs1_3 VSS rhigh w=0.5u l=84.5u b=0
xrs14 rs1_3 rs1_4 VSS rhigh w=0.5u l=84.5u b=0
xrs15 rs1_4 rs1_5 VSS rhigh w=0.5u l=84.5u b=0
xrs16 rs1_5 rs1_6 VSS rhigh w=0.5u l=84.5u b=0
xrs17 rs1_6 rs1_7 VSS rhigh w=0.5u l=84.5u b=0
xrs18 rs1_7 sa VSS rhigh w=0.5u l=84.5u b=0
xsp sa close sp VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; opens with the integrator, so sp holds too
xspd sp close_b sp VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; half-size dummy takes back the switch's charge, which AMB would follow
xrb1 IN rb1_x VSS rhigh w=0.5u l=33.8u b=0 ; 100 kOhm, 0.5 us while ACQ is high
xsb1 rb1_x acqs sa VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; at the sa end, away from IN
xsb1d rb1_x acqs_b rb1_x VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; half-size dummy, so IN gets no kick at the end of ACQ
xcf1 sp VSS cap_cmim w=57u l=57u ; 5 pF
xrs21 FB rs2_1 VSS rhigh w=0.5u l=84.5u b=0 ; equal to rs1, for the settled flag
xrs22 rs2_1 rs2_2 VSS rhigh w=0.5u l=84.5u b=0
xrs23 rs2_2 rs2_3 VSS rhigh w=0.5u l=84.5u b=0
xrs24 rs2_3 rs2_4 VSS rhigh w=0.5u l=84.5u b=0
xrs25 rs2_4 rs2_5 VSS rhigh w=0.5u l=84.5u b=0
xrs26 rs2_5 rs2_6 VSS rhigh w=0.5u l=84.5u b=0
xrs27 rs2_6 rs2_7 VSS rhigh w=0.5u l=84.5u b=0
xrs28 rs2_7 sn VSS rhigh w=0.5u l=84.5u b=0
xcf2 sn VSS cap_cmim w=57u l=57u ; 5 pF
xrb2 FB rb2_x VSS rhigh w=0.5u l=33.8u b=0 ; equal to rb1
xsb2 rb2_x acqs sn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xsb2d rb2_x acqs_b rb2_x VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* integrator resistors
* Every switch sits at the FB end of its resistor, so its charge reaches CI
* slowly through the resistor and never kicks vm, which AMB follows. The gain
* is 1 / (R CI). RH alone sets the high range, RL adds three times
* its conductance with GL, and ACQ adds about 29 times the range's own.
xrf0 FB fbf VSS rhigh w=0.5u l=6.8u b=0 ; 20 kOhm, with cf0 a 40 ns delay of FB
xcf0 fbf VSS cap_cmim w=36.5u l=36.5u ; 2 pF, so the switch opens before the resistors' bodies follow an overload's fall
xsi fbf close rf VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; input switch, open while held
xrh1 rf rh_1 VSS rhigh w=0.5u l=167u b=0 ; 7.9 MOhm in sixteen units, so FB sees only the first unit's body
xrh2 rh_1 rh_2 VSS rhigh w=0.5u l=167u b=0
xrh3 rh_2 rh_3 VSS rhigh w=0.5u l=167u b=0
xrh4 rh_3 rh_4 VSS rhigh w=0.5u l=167u b=0
xrh5 rh_4 rh_5 VSS rhigh w=0.5u l=167u b=0
xrh6 rh_5 rh_6 VSS rhigh w=0.5u l=167u b=0
xrh7 rh_6 rh_7 VSS rhigh w=0.5u l=167u b=0
xrh8 rh_7 rh_8 VSS rhigh w=0.5u l=167u b=0
xrh9 rh_8 rh_9 VSS rhigh w=0.5u l=167u b=0
xrh10 rh_9 rh_10 VSS rhigh w=0.5u l=167u b=0
xrh11 rh_10 rh_11 VSS rhigh w=0.5u l=167u b=0
xrh12 rh_11 rh_12 VSS rhigh w=0.5u l=167u b=0
xrh13 rh_12 rh_13 VSS rhigh w=0.5u l=167u b=0
xrh14 rh_13 rh_14 VSS rhigh w=0.5u l=167u b=0
xrh15 rh_14 rh_15 VSS rhigh w=0.5u l=167u b=0
xrh16 rh_15 vm VSS rhigh w=0.5u l=167u b=0
xrl1 rl_x rl_1 VSS rhigh w=0.5u l=148u b=0 ; 2.63 MOhm
xrl2 rl_1 rl_2 VSS rhigh w=0.5u l=148u b=0
xrl3 rl_2 rl_3 VSS rhigh w=0.5u l=148u b=0
xrl4 rl_3 rl_4 VSS rhigh w=0.5u l=148u b=0
xrl5 rl_4 rl_5 VSS rhigh w=0.5u l=148u b=0
xrl6 rl_5 vm VSS rhigh w=0.5u l=148u b=0
xsl rf GL rl_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrah rah_x vm VSS rhigh w=0.5u l=91.3u b=0 ; 270 kOhm
xsah rf acqs rah_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xral ral_x vm VSS rhigh w=0.5u l=30.9u b=0 ; 91.5 kOhm
xsal1 rf acqs ral_y VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xsal2 ral_y GL ral_x VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* integrator
* A Miller integrator, so only the amplifier's offset remains in V(FB) - V(IN).
* The sp side of the pair is one finger wider, which offsets the amplifier
* by about -1.5 mV: MA then stays off with no light whatever the mismatch.
* CC sets the amplifier near 2 MHz, which keeps its noise out of MA's gate
* above 1 MHz.
xci1 vm AMB cap_cmim w=57.7u l=57.7u ; CI, 10 pF in two, each under the kit's largest MIM
xci2 vm AMB cap_cmim w=57.7u l=57.7u
xat atail VB5 VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ; one vb5 unit, 1.25 uA
xa1 ad vm atail VDD sg13_lv_pmos w=23u l=3u ng=23 ; 69 um2 each, with the mirror, for under 2 mV at 3 sigma
xa2 a1 sp atail VDD sg13_lv_pmos w=24u l=3u ng=24
xa3 ad ad VSS VSS sg13_lv_nmos w=4u l=16u ng=1 ; long, so its offset counts less than the pair's
xa4 a1 ad VSS VSS sg13_lv_nmos w=4u l=16u ng=1
xa5 AMB a1 VSS VSS sg13_lv_nmos w=32u l=8u ng=8 ; four vb5 units
xa6 AMB VB5 VDD VDD sg13_lv_pmos w=4u l=4u ng=4 ; four vb5 units, so AMB slews faster than acquisition asks
xcc a1 cz cap_cmim w=25.8u l=25.8u ; 1 pF
xca AMB VSS cap_cmim w=25.8u l=25.8u ; 1 pF divides the kick of IN through MA's gate overlap in an overload
xrz cz AMB VSS rppd w=0.5u l=13u b=0 ; 6.8 kOhm, near 1 / gm of xa5, moves the zero off the right half plane

* settled window
* settled = nand(hi_b, lo_b) inverted. Each comparator's pair is ratioed 5 to 4, which places its threshold at
* n Ut ln 1.25, about 8 mV at 27 C.
xwt1 wt1 VB5 VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xw1a wd1 sp wt1 VDD sg13_lv_pmos w=5u l=2u ng=5
xw1b hi_raw sn wt1 VDD sg13_lv_pmos w=4u l=2u ng=4
xw1c wd1 wd1 VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xw1d hi_raw wd1 VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xwt2 wt2 VB5 VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xw2a wd2 sn wt2 VDD sg13_lv_pmos w=5u l=2u ng=5
xw2b lo_raw sp wt2 VDD sg13_lv_pmos w=4u l=2u ng=4
xw2c wd2 wd2 VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xw2d lo_raw wd2 VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xw3n hi_b hi_raw VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; a strong sink on a weak load, for the raw outputs' low swing
xw3p hi_b VB5 VDD VDD sg13_lv_pmos w=1u l=16u ng=1 ; about 0.3 uA
xw4n lo_b lo_raw VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xw4p lo_b VB5 VDD VDD sg13_lv_pmos w=1u l=16u ng=1
xw5n1 settled_b hi_b w5 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xw5n2 w5 lo_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xw5p1 settled_b hi_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xw5p2 settled_b lo_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xw6n SETTLED settled_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xw6p SETTLED settled_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* overload hold
* sref sits 150 nA x 1 MOhm under TIAO's filtered level. The product tracks
* over temperature, because the PTAT current rises as rhigh falls.
xrs31 FB rs3_1 VSS rhigh w=0.5u l=84.5u b=0 ; 1 MOhm
xrs32 rs3_1 rs3_2 VSS rhigh w=0.5u l=84.5u b=0
xrs33 rs3_2 rs3_3 VSS rhigh w=0.5u l=84.5u b=0
xrs34 rs3_3 sref VSS rhigh w=0.5u l=84.5u b=0
xcf3 sref VSS cap_cmim w=25.8u l=25.8u ; 1 pF, 1 us
xos1 osd VB5 VDD VDD sg13_lv_pmos w=1u l=44u ng=1 ; about 150 nA
xos2 osd osd VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xos3 sref osd VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xot1 ot VB5 VDD VDD sg13_lv_pmos w=2u l=4u ng=2 ; two vb5 units, about 10 ns to decide
xo1a ovl_raw TIAO ot VDD sg13_lv_pmos w=2u l=0.5u ng=1
xo1b od sref ot VDD sg13_lv_pmos w=2u l=0.5u ng=1
xo1c od od VSS VSS sg13_lv_nmos w=1u l=1u ng=1
xo1d ovl_raw od VSS VSS sg13_lv_nmos w=1u l=1u ng=1
xo2n ovl_b ovl_raw VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; ovl_raw swings only to TIAO's floor plus a vsg, under an inverter's threshold at ff_hot
xo2p ovl_b VB5 VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ; one vb5 unit as the load
xo3n ovl ovl_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xo3p ovl ovl_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* overload timer
* ct falls from VDD while the overload lasts and ends the hold after about 1 us.
* ACQ holds ct low, because TIAO sits at its floor through an acquisition and a
* hold there would only stall it.
xtc1 tcs nb VSS VSS sg13_lv_nmos w=1u l=24u ng=1 ; about 0.2 uA from the local line
xtc2 ct ovl tcs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xtc3 ct ovl tc3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xtc4 tc3 ACQ VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xtc5 ct ACQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xct ct VSS cap_cmim w=14.9u l=14.9u ; 0.33 pF
xte1n ct_b ct VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xte1p ct_b ct VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xte2n live ct_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xte2p live ct_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* hold logic
* run = nor(HOLD, ovl and live)
xh1n hold_b HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xh1p hold_b HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xh2n1 keep ovl h2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xh2n2 h2 live VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xh2p1 keep ovl VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xh2p2 keep live VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xh3n1 run_b keep h3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xh3n2 h3 hold_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xh3p1 run_b keep VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xh3p2 run_b hold_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xh4n run run_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xh4p run run_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* release delay
* The switches open with run at once but close about 0.5 us after it rises, so
* that TIAO's recovery from an overload and RS1's body, lifted with IN, have
* settled before the integrator and sp see them again.
xd1 ds nb VSS VSS sg13_lv_nmos w=1u l=24u ng=1 ; about 0.2 uA from the local line
xd2 dly run ds VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd3 dly run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xcd dly VSS cap_cmim w=11.5u l=11.5u ; 0.2 pF
xd4n close dly VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd4p close dly VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xd5n close_b close VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd5p close_b close VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* slow acquisition edges
* The switches of ACQ move in about 100 ns, so that what their channels give
* back at the end of ACQ reaches IN too slowly to show at OUT.
xq1n acqs acq_b VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
xq1p acqs acq_b VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
xcq1 acqs VSS cap_cmim w=8.2u l=8.2u ; 100 fF
xq2n acqs_b acqs VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
xq2p acqs_b acqs VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
xcq2 acqs_b VSS cap_cmim w=8.2u l=8.2u

* integrator reset
* For the first 4 us of ACQ, and from power-up, AMB is held at VSS and vm at FB,
* so that CI starts from the dark state. Without it CI starts empty after
* power-up, AMB rises with sp, and the loop can only turn MA off again slowly,
* as its gm falls. rdly starts at VSS with every other node.
xr0n acq_b ACQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xr0p acq_b ACQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xr1 rcs pb VDD VDD sg13_lv_pmos w=1u l=24u ng=1 ; about 0.2 uA from the local pmos line
xr2 rdly acq_b rcs VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xr3 rdly acq_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcr rdly VSS cap_cmim w=29.5u l=29.5u ; 1.3 pF
xr4n fresh rdly VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xr4p fresh rdly VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xr6n1 reset_b ACQ r6 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xr6n2 r6 fresh VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xr6p1 reset_b ACQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xr6p2 reset_b fresh VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xr7n reset reset_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xr7p reset reset_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xr8 AMB reset VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; outruns the amplifier's 5 uA source
xr9 FB reset vm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* local line
* The timers' sources swing their drains, so they hang on lines of their own
* and leave VB5, which biases the amplifier, undisturbed.
xnb1 nb VB5 VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ; one vb5 unit
xnb2 nb nb VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xpb1 pb nb VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xpb2 pb pb VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xcb VB5 VDD cap_cmim w=25.8u l=25.8u ; 1 pF holds VB5 through the comparators' swings

* estimated wire loads
cwin IN VSS 2f
cwfb FB VSS 5f
cwamb AMB VSS 5f
cwset SETTLED VSS 5f

.ends
