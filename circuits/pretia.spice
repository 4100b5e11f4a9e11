.subckt pretia IN TIAO FB GL AMB VB VDD VSS

* gain stages
* W places VQ at 0.34 V (ff_hot) to 0.46 V (ss_cold) with the bleed, and L = 0.3 um keeps fT with little threshold spread
xm1 d1 IN VSS VSS sg13_lv_nmos w=88u l=0.3u ng=16
xm2 d2 d1 VSS VSS sg13_lv_nmos w=88u l=0.3u ng=16 ; equal to m1 so every drain rests at VQ
xm3 TIAO d2 VSS VSS sg13_lv_nmos w=88u l=0.3u ng=16 ; equal to m1 so every drain rests at VQ

* loads, 1.75 kOhm for 0.47 mA at tt
xr1 VDD d1 VSS rppd w=4u l=26.75u b=0 ; 4 um wide for matching between stages
xr2 VDD d2 VSS rppd w=4u l=26.75u b=0
xr3 VDD TIAO VSS rppd w=4u l=26.75u b=0

* bleed current sources
* Each adds about 0.12 mA of stage current that the load does not carry, so gm
* rises with little change of VQ. VB follows the PTAT reference, so the bleed is
* largest at 125 C, where the stage gain falls. Long and narrow on purpose:
* wide short devices couple the three drains through VB and hide a second loop.
xmp1 d1 VB VDD VDD sg13_lv_pmos w=24u l=2u ng=6 ; 6 copies of the vb3 diode
xmp2 d2 VB VDD VDD sg13_lv_pmos w=24u l=2u ng=6
xmp3 TIAO VB VDD VDD sg13_lv_pmos w=24u l=2u ng=6

* local feedback
* 5.4 kOhm trades ss_hot bandwidth against ff_cold margin, and lowers the drain impedance of d1 and d2
xrs2 d2 d1 VSS rppd w=1u l=20.74u b=0
xrf1 TIAO d2 VSS rppd w=1u l=20.74u b=0

* split feedback
* rf2 is four 10 kOhm units in series, drawn as one column with rf3. At 0.5 um
* wide its body capacitance is a quarter of a 1 um resistor's, and its
* distributed delay costs about 1 degree at ff_cold instead of 6.
xrf2a IN rf2_1 VSS rppd w=0.5u l=19.3u b=0 ; 40 kOhm fast path, sets the loop crossover with the photodiode
xrf2b rf2_1 rf2_2 VSS rppd w=0.5u l=19.3u b=0
xrf2c rf2_2 rf2_3 VSS rppd w=0.5u l=19.3u b=0
xrf2d rf2_3 mid VSS rppd w=0.5u l=19.3u b=0
xrf3 mid FB VSS rppd w=0.5u l=19.3u b=0 ; 10 kOhm, brings the low-frequency gain to 50 kOhm
xcf1 mid FB cap_cmim w=7u l=7u ; 74 fF puts the rf3 pole near 200 MHz, so its shelf stays out of the band

* overload clamp
* a diode from IN to FB that conducts only in overload; it takes 0.4% of a 4 uA echo at ff_hot
xmc FB IN IN VSS sg13_lv_nmos w=2u l=0.13u ng=1

* low range
* RL across the feedback network brings the gain to 12.5 kOhm, and RS2L and RF1L
* cut the loop gain by about as much as the feedback factor rises, so the
* crossover stays in the high range's window. No switch carries dc, because both
* ends of each rest at VQ.
xrla rl_in rl_1 VSS rppd w=0.5u l=17u b=0 ; two units of rf2 width, 17.7 kOhm centres the low range at ff and ss
xrlb rl_1 FB VSS rppd w=0.5u l=17u b=0
xsl rl_in lo IN VSS sg13_lv_nmos w=10u l=0.3u ng=2 ; at the IN end, which stays at VQ; 3% of rl at ss_cold
xrs2l d2 s2_x VSS rppd w=1u l=10.37u b=0 ; 2.7 kOhm, with rf1l cuts the loop gain 3.4 times at ff_cold
xs2 s2_x lo d1 VSS sg13_lv_nmos w=40u l=0.3u ng=8 ; 5% of rs2l at ss_cold; at the d1 end, whose level falls with the signal
xrf1l TIAO s3_x VSS rppd w=1u l=10.37u b=0 ; equal to rs2l
xs3 s3_x lo d2 VSS sg13_lv_nmos w=40u l=0.3u ng=8 ; 5% of rf1l at ss_cold; at the d2 end, off the output node

* ambient sink
* Long enough to stay under 1 pA/rtHz of drain noise at 5 uA, wide enough to
* saturate at 20 uA with its drain at VQ at ff_hot, and no source resistor.
xma IN AMB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 ; off with AMB at VSS, about 2 fF on IN

* range select
xinv1n lo_b GL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; the only load on GL
xinv1p lo_b GL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xinv2n lo lo_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; about 1 ns edges into the 90 um of switch gates
xinv2p lo lo_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

.ends
