Design failures
===============

Each entry records a failure met while building doctia, its cause and the fix.
Figures name the run that produced them. "Hand run" means an ngspice deck run
outside the sign-off tool during sizing, which is not kept in the project.

Stage device and VQ
-------------------

The stage device was swept before any other sizing (hand runs, one stage with an
rppd load of 1.64 kOhm and its gate tied to its drain). A bare NMOS at a fixed
0.5 mA moves VQ by 0.19 V between ss_cold and ff_hot at every width tried, which
is wider than the 0.17 V window of the plan. With the rppd load the current falls
where VQ rises, and L = 0.3 um, W = 80 um gave 0.448 V at ss_cold and 0.315 V at
ff_hot, inside the window, so the plan was kept.

The final stage is 88 um wide with a 1.75 kOhm load, chosen for the loop. In the
chain VQ is 0.455 V at ss_cold and 0.315 V at ff_hot (pulse bench, vq_v, run A of
the README). That is 5 mV over the plan's 0.45 V at ss_cold. The headroom that the
window protects still holds there: the pair's tail has 0.143 V and the second
stage's load 0.201 V (same run). With the bleed sources added later, VQ is 0.464 V
at ss_cold, with 0.134 V for the tail and 0.190 V for the load (run H).

Pre-TIA margin with the real post amplifier
-------------------------------------------

Failure: with RS2 = RF1 = 8 kOhm and CF1 = 120 fF the pre-TIA margin was 58.4
degrees at ff_cold in hand runs with a 100 fF load on TIAO, and 49.3 degrees in the
loop bench once the post amplifier hung on TIAO (signoff sim, loop, ff_cold).

Cause: the input pair of the post amplifier (144 um PMOS) loads TIAO far more than
the 100 fF assumed, and the loop gain at ff_cold (about 140) left too little room
for the extra pole.

Fix: RS2 = RF1 = 6.5 kOhm, which lowers the loop gain at every corner, and CF1 =
74 fF, which moves the shelf of the split feedback out of the band. The margin at
ff_cold is 58.2 degrees and the chain keeps 57.8 MHz at ss_hot (run A). CF1 was
picked from 74, 120, 180 and 250 fF, where the larger values gave no more margin
and less bandwidth at ss_hot.

Post-amplifier margin with the real reference
---------------------------------------------

Failure: the post amplifier met 63.5 degrees at ff_cold with an ideal 20 uA bias
(hand runs), and 53.5 degrees in the first whole sign-off run.

Cause: bias_ref is a PTAT reference, so IB is 17.5 uA at ff_cold (hand runs of
bias_ref), not the 20 uA of the post amplifier's own hand runs. The post amplifier's
currents scale with IB, and its second pole moves in with them.

Fix: the Miller capacitor went from 384 fF to 486 fF. The margin is 64.4 degrees
at ff_cold and at least 65 degrees elsewhere (run A).

Cascode mirror headroom at ff_hot
---------------------------------

Failure: with 12 um / 0.3 um bottoms, 40 um / 0.5 um cascodes and a 1.1 um / 0.5 um
VB1 diode, the post amplifier's cascodes sat 37 mV (xm6) and 63 mV (xm7) under
their vdsat at rest at ff_hot, and mirror_margin_mv was -4 to -15 mV at the other
corners, where the bottoms dipped under vdsat at the pulse edges (pulse bench,
signoff sim at each corner).

Cause: at ff_hot the diode level is 0.41 V and the bottoms and cascodes needed
0.44 V of vdsat between them, so no VB1 could hold both. VB1 also rose by 90 mV
from ff_cold to ff_hot, while the mirror's vgs fell.

Fix: bottoms 17 um / 0.2 um, cascodes 200 um / 0.5 um and a 2.4 um / 0.2 um VB1
diode. VB1 now falls with temperature, and mirror_margin_mv is 1.2 mV at ff_hot
and at least 18.5 mV elsewhere. The wider cascodes cost 4 to 5 degrees of post
amplifier margin (60.8 degrees at ff_cold), and the shorter bottoms raise the
sigma of offset_mv over the 16 mismatch samples from 2.5 to 3.2 mV.

Compare bench bisection direction
---------------------------------

Failure: the conventional variant ended at the top of its range (1.35 pF) with a
margin of -33 degrees, so the rise-time comparison meant nothing.

Cause: the bisection assumed that the margin rises with the feedback capacitor. A
capacitor across the whole feedback resistor lifts the loop gain above the input
pole, so the margin falls as it grows.

Fix: the bisection direction was reversed, the range starts at 1 um (1.5 fF), and
the side is bisected on a log scale in 12 steps. The matched capacitor is 36 to
76 fF over the corners, with its margin within 0.2 degrees of the split design's
(run A).

Margin before layout
--------------------

Failure: the first cut met every row, but with thin margins for a layout still to
be drawn: 58.2 degrees at ff_cold, 56.1 degrees with ff transistors and wcs
passives at -40 C, and 57.8 MHz for the chain at ss_hot (run A). The aim was at
least 60 degrees at every corner and crossing and at least 65 MHz at ss_hot.

Cause: the crossover moves 3.7 times between ss_hot and ff_cold. At 1.2 V it still
moves 2.6 times, so the supply gives the smaller part. Temperature gives the
larger, because the stage gain follows the square root of the mobility in each of
the three stages and the crossover halves from -40 C to 125 C at ss.

Three attempts were made, each with `signoff sim` of the loop and ac benches on a
copy of the project (the variant runs below; the figures are margin at ff_cold and
at the ff/wcs/-40 C crossing, and chain bandwidth at ss_hot).

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - attempt
     - change
     - result
   * - 1
     - Stage length 0.2 um at equal W/L (58.56 um), for inner poles further
       out, then RS2 and RF1 raised to 9 to 15 kOhm to win the gain back.
     - 61.8, 59.9 degrees and 62.1 MHz at 9 kOhm; 58.0, 55.9 and 67.5 MHz
       at 10 kOhm. A 5 MHz better trade than run A, and VQ rises at ss_cold
       because the shorter device has the higher threshold.
   * - 2
     - A PMOS bleed source into each drain, 80 um by 0.5 um (4 copies of the
       20 uA unit) on a new gate line VB3 from the PTAT reference, so gm rises
       without more drop on the loads, most at 125 C.
     - 65.9, 65.3 degrees and 71.4 MHz. Rejected: the fresh review doubted
       the margin gained, and with VB3 held stiff (two 19 pF capacitors) the
       margin fell to 52.6 degrees. The wide devices couple the three drains
       through VB3 and form a second loop that did the compensating.
   * - 3
     - The bleed kept, but long and narrow (24 um by 2 um, 6 copies of a
       4 um by 2 um diode, about 0.12 mA at 27 C), so the coupling through
       VB3 is small, and RS2 = RF1 lowered to 5.4 kOhm.
     - 61.9, 60.2 degrees and 64.9 MHz (run C for the corners, run D for
       the crossing). With VB3 held stiff the margin moves 1.3 degrees, so no
       second loop carries it. Noise is unchanged at 0.897 pA/rtHz.

Fix: attempt 3 is the design. It meets 60 degrees everywhere and falls 0.1 MHz
short of the 65 MHz aim at ss_hot. The layout was drawn on it.

RF2 drawn as one device
-----------------------

Failure: drawn in four series segments of 1 um by 38.64 um, RF2 cost 6.3 degrees at
ff_cold in the pretia_loop bench, against 1.8 degrees for all of the drawn wiring
(extraction experiments while drawing, on the schematic of commit 1e944e7).

Cause: the rppd model puts half of a resistor's body capacitance at each end. One
155 um device therefore hides the delay that its body capacitance spreads along
the fast feedback path. The segments show it, and so does the silicon.

Fix: RF2 and RF3 are five identical 10 kOhm units, 0.5 um by 19.3 um (the kit's
narrowest rppd), four in series for RF2 and one for RF3. For the same resistance
their body capacitance is a quarter of that of 1 um wide units. The segmented
schematic loses 1.1 degrees at ff_cold instead of 6.5 (variant runs of the loop
bench), and the extracted chain keeps 59.7 degrees at ff_cold (run H).

Loop margin read past 180 degrees
---------------------------------

Failure: with the post amplifier's Miller capacitor planted ten times too small,
the postloop bench printed a margin of 334.9 degrees at tt, so the planted fault
passed.

Cause: the loop gain of that amplifier has poles in the right half plane, and its
phase climbs from 0 to +216 degrees before the crossover. The margin was read as
180 degrees plus the unwrapped phase, with no wrap.

Fix: the margin is wrapped into -180 to 180 degrees, so that case reads -25.1
degrees and the fault is caught (tests/test_measure.py holds a loop whose phase
climbs to +155 degrees at the crossover).

ngspice control loops
---------------------

Failure: the overload bench stopped with "meas failed due to missing token".

Cause: every tran or ac in a control loop opens a plot of its own, and vectors made
with let in the previous plot are no longer visible.

Fix: the overload and compare benches keep their loop state in the const plot and
read each measurement back from the run's plot by name.

Failure: the rppd noise check in the noise bench read a scalar.

Cause: a one-point .noise sweep returns scalars, which cannot be indexed.

Fix: the check sweeps two points and reads the first.

Mirror headroom at the hot crossings
------------------------------------

Failure: the resized mirror keeps mirror_margin_mv positive at the five corners
(1.24 mV at ff_hot, run H), but not at two crossings: -15.6 mV with ff transistors
and wcs passives at 125 C (xm7, at the trailing edge of the pulse, and -3.8 mV at
rest) and -1.5 mV with ff at 1.08 V and 125 C (run I). The pulse amplitude and
the post amplifier's margin hold there.

Cause: the low-voltage cascode mirror needs the diode level, which is the bottoms'
VGS, to cover the vdsat of a bottom and of a cascode. At 125 C with ff transistors
the threshold is lowest and VGS leaves about 0.41 V for both, and VB1 has to sit in
a window of a few mV.

Attempts, each with the pulse and postloop benches at tt, ff_cold, ff_hot and
both hot crossings (signoff sim on a copy of commit ac59672, bottoms xm4 and xm5
only):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - bottoms
     - mirror_margin_mv at ff_hot, ff/wcs/125 C, ff/1.08 V/125 C
     - other effect
   * - 17 um / 0.2 um (the design)
     - 1.2, -15.6, -1.5
     - post amplifier margin 60.8 degrees at ff_cold
   * - 12.76 um / 0.15 um
     - -4.9, -16.9, -4.9
     - tt falls to 13.2 mV
   * - 11.08 um / 0.13 um
     - -12.2, -24.3, -13.4
     - pulse amplitude rises to 244 mV at ff/wcs/125 C
   * - 34 um / 0.2 um
     - -52.6, -61.9, -54.2
     - bottoms leave the cascodes too little room
   * - 25.5 um / 0.3 um
     - -48.8, -62.1, -51.4
     - as above

The bottoms were the only devices moved. The row stays listed in signoff/pending
with its best figure until the mirror and VB1 are sized together, with a VB1 that
follows the bottoms' threshold.

Findings moved from the pending list
------------------------------------

Three findings from sizing stood in the pending list. None was an unmet row, so
they are kept here with the figure that now closes each.

Pair headroom. The plan says that a falling input gives the PMOS pair more
headroom. That holds on the VDD side only. On the drain side it takes room from the
cascode mirror, which sat under saturation at ff_hot. The mirror was resized (see
cascode mirror headroom above), and the pulse bench prints mirror_margin_mv, which
the project row mirror_headroom holds above zero: 1.24 mV at ff_hot and 18.5 to
37.1 mV at the other corners (run H of the README). The ff_hot figure is thin, and
mismatch is run at tt only.

Inverting input. The post amplifier's inverting input carries about 140 fF with
the resistor ends, not the plan's 100 fF, so CF2 is 603 fF and loads OUT more than
budgeted. The post amplifier keeps 60.8 degrees at ff_cold (run H).

PMOS fingers. In hand runs sg13_lv_pmos showed a higher VSG for wide fingers, and
the post amplifier and bias_dist were kept at fingers of 10 um or less. The
pmos_fingers bench (`signoff sim signoff/doctia.toml pmos_fingers` at the five
corners, run P) measures diodes at equal current density. At l = 0.5 um, fingers
of 20 um need 33 to 37 mV more VSG than fingers of 5 um. At l = 6 um, bias_ref's
18 um fingers need 3.3 to 4.1 mV more than 9 um fingers, which is negligible for a
mirror whose devices all share that finger width, so bias_ref keeps them. The
earlier hand-run figure (0.67 V against 0.49 V at ss_cold) is not reproduced by the
bench. The kit's model file (sg13g2_moslv_mod.lib) hands w and ng to the PSP model
and derives the junction areas from w/ng. The kit's process specification is a PDF
whose text could not be extracted with the tools on this machine, so it was not
checked for a finger-width rule.

Overload recovery
-----------------

The overload recovery (stretch row) is 26.25 to 45 ns against 30 ns (run H: tt
37.5, ss_cold 45, ss_hot 45, ff_cold 33.75, ff_hot 26.25). The clamp keeps IN well
under the gate limit of the lv devices. The row gates nothing and stays missed.

Cause. Both amplifiers sit on a rail when the overload ends (hand runs at tt,
ss_cold and ss_hot, drawn pre-TIA, with the post amplifier mirror of commit
556074f). The clamp holds IN 0.21 to 0.24 V above its rest, so the first stage is
in triode, the second cut off and the third in triode. With the loop open, only
the fading clamp current and RF2 with RF3 to a TIAO near 0 V discharge the 2 pF,
and TIAO comes back only once IN is within a few mV of rest: about 29 ns after the
overload at tt, 34 ns at ss_cold and 39 ns at ss_hot, with a slow tail at ss_hot.
In the post amplifier, OUT at 0 V pulls inn down to about 0.2 V through R8, xm1 is
in triode and stage2 is on the ground rail. Once TIAO is back, xm1 is cut off and
xm2 takes the whole tail until stage1 has fallen and stage2 has risen 0.85 V at
about 0.14 V/ns, which costs about 6 ns at ss_cold, 2 to 3 ns at tt and almost
nothing at ss_hot. A probe read at TIAO recovers at 37.5 ns at ss_cold against
45 ns at OUT, and at the same step as OUT at ss_hot. Holding VB0 to VB3 with 10 nF
changes nothing, and CBP drifts 0.3 mV in the 30 ns window. The pre-TIA is
therefore the node that recovers last, and the post amplifier adds its slew at
ss_cold.

Mend considered. A wider clamp lowers IN during the overload and shortens both
parts (hand runs on a copy with the schematic pre-TIA). At 6 um the row is met at
every corner (26.25 ns at ss_cold). The clamp's capacitance sits across the whole
feedback, as CF does in the conventional TIA, and it lowers split_feedback_rise_gain
at ff_cold from 29.5% to 24.4% and the ss_hot bandwidth from 62.3 to 59.1 MHz in
the same runs. The mend would cost the locked stretch row that measures the
technique itself, so the clamp stays at 2 um.

The bench bisects the gap in steps of 3.75 ns, and the probe's error crosses the
10% line more than once near the answer (tt: +26% at 32 ns, +17% at 33 ns, +7.6%
at 34 ns), so a change of under 1 ns can move the figure by a whole step.

Model bandwidth fit
-------------------

The model bench (model/fit.py) fits the pre-TIA as a gain, a pole pair, an inner
pole and the lag of the split feedback, and the post amplifier as its gain, the
shelf of R7, R8 and CBP, a real pole and a pole pair. It compares the model's
bandwidth with the chain's at the same corner. Four versions were tried with
`signoff sim signoff/doctia.toml model` at the five corners before the kept one.

Attempt 1. The pre-TIA was loaded by 190 fF, the post amplifier's input
capacitance at 100 MHz, and both blocks were fitted as a pole pair by Levy's
linear fit. The error reached 14.9% at ss_cold. The product of the two measured
block responses already missed the chain's bandwidth by 6% there (118.5 against
126.4 MHz), and the pair fits added the rest.

Attempt 2. The pre-TIA was loaded by a copy of the post amplifier, but the block
copies shared one bias. The measured product then fell 7% under the chain at tt
(128.8 against 138.9 MHz). Cause: VB3 carries part of the pre-TIA's loop through
its bleed sources, and two pre-TIAs on one line change it.

Attempt 3. Each block copy got its own bias. The measured product then equals the
chain to 0.001%. With a pole pair and a real pole for each block, and the post
amplifier's fit ending where the pre-TIA's does, the hot corners fitted poles in
the right half plane (14 MHz + 1.19 GHz j at tt with a zero in the numerator, and
at ss_hot and ff_hot without it), because the band there ends before the post
amplifier's upper poles show.

Kept. The post amplifier's fit runs to at least 300 MHz, and the fit fails on a
pole in the right half plane or one too fast for the model's 20 ps step. The error
is 0.39% to 5.08% over the five corners, worst at ff_hot (run L).

Model clipping level
--------------------

Failure: with OUT's low clipping level taken from the post amplifier's static
transfer, the linearity record at ss_hot gave 87.9 kOhm at 4 uA where the chain
gives 96.5 kOhm (-8.9%, `make linearity` before run M).

Cause: the static transfer runs at unity gain, so its input pair sits near ground
when OUT does, and its slope halves at 37 mV. In a pulse the input stays near
0.2 V and the follower pulls OUT to about 2 mV.

Fix: the block runs step the post amplifier's input down by 0.4 V in 4 ns, and the
lowest OUT sets the model's floor. The record then agrees within 1% at 1, 4 and
6 uA at ss_hot (run M).

Supply rejection
----------------

The stretch rows supply_gain (at most 0 dB from VDD to OUT over 1 to 100 MHz) and
supply_step (at most 5 mV at OUT for a 10 mV VDD step) are missed at every corner:
16.2 to 17.8 dB and 51.6 to 76.6 mV (run L).

Cause. With the photodiode's cathode on a quiet supply, IN follows VDD at about
-23 dB up to 100 MHz (hand run of the psr deck at tt with v(in) saved), because
the rest level of IN is the first stage's VGS at the current that its load draws
from VDD. The 2 pF of the photodiode turns that movement into a current, which
rises with frequency and meets the whole transimpedance. The gain climbs 20 dB per
decade to its peak between 100 and 300 MHz (psr bench, run L, plotted in the
datasheet).

No mend was tried. A pre-TIA on a regulated supply of its own would cut the path
at its source, and is a new block. The datasheet states the coupling and asks for
a filtered supply.

Range switch on-resistance
--------------------------

Before any other sizing of the low range, a 10 um sg13_lv_nmos with its gate at
VDD and 10 mV across it was swept against its source level (a first version of
the switch_ron bench, at ss_cold, tt and ff_hot). With the source at 0.45 V at
ss_cold it measured 1.13 kOhm at L = 0.13 um, 573 Ohm at 0.2 um, 471 Ohm at
0.3 um and 520 Ohm at 0.5 um, rising steeply above 0.5 V (746 Ohm at 0.3 um).
At tt and ff_hot the lengths of 0.13 to 0.3 um stay under 250 Ohm at 0.45 V. This forced two
choices. Every switch is 0.3 um long, not the kit's shortest length. S2 and S3
grew from the 24 um first tried to 40 um, because at 24 um they came to 8% of
their 2.7 kOhm resistors at rest at ss_cold.

The switch_ron bench now reads the drawn sizes at the corner's VQ and, for S3,
with its source 45 mV higher, which is where the d2 side of S3 goes at the peak
of a 16 uA pulse in the low range at ss_cold (a saved node run of the pulse bench
on the schematic). S2 has its source on d1, which falls with the signal.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - corner
     - SL at VQ, of RL
     - S2, S3 at VQ, of 2.7 kOhm
     - S3 at VQ + 45 mV
   * - tt
     - 1.2%
     - 1.9%
     - 2.2%
   * - ss_cold
     - 2.8%
     - 4.5%
     - 7.0%
   * - ss_hot
     - 2.2%
     - 3.5%
     - 4.2%
   * - ff_cold
     - 0.8%
     - 1.2%
     - 1.3%
   * - ff_hot
     - 1.2%
     - 1.9%
     - 2.0%

Every switch meets the 5% budget at rest. S3 misses it at the peak of a 16 uA
pulse at ss_cold (7.0%). It was not widened further, because S2 and S3 only set
how far the loop gain is cut, not the transimpedance, which RL and SL set, and at
ss_cold the loop gain is the lowest of the cold corners. The compression bench
reads -0.01 dB at ss_cold. The low range compresses most at ss_hot and ff_hot
(-0.78 and -0.81 dB), where OUT runs out of room under its rest level, not where
the switches are weakest. The table is run Q of the README and the compression
figures are run R.

Range select net named like its pin
-----------------------------------

Failure: in the first low-range netlist the high range fell from 60.5 to -5.1
degrees at ff_cold and the low range read the high range's loop (loop bench, low
range on and off, schematic pre-TIA).

Cause: the inverter pair's output was named gl beside the port GL. ngspice does
not tell case apart, so the inverter's output was tied to its own input, and the
switches followed neither the pin nor its inverse.

Fix: the inverter nets are lo_b and lo.

Loop gain cut of the low range
------------------------------

Failure: with RS2L and RF1L equal to RS2 and RF1 (5.4 kOhm), the low range had
38.6 degrees at ff_cold and crossed at 322 MHz (loop bench, schematic pre-TIA
with the extracted wire loads of the high range added by hand).

Cause: halving the gain of stages 2 and 3 cut the loop gain by 6.6 dB, while RL
in parallel with RF2 raises the feedback factor by about 3.4 times (10.6 dB).

Fix: RS2L and RF1L are 2.7 kOhm (10.37 um), which cuts the loop gain by 11.1 dB.
The low range keeps 65.6 degrees at ff_cold on the schematic without wire loads and 63.9 degrees on
the extracted pre-TIA, where the high range keeps 59.6 degrees. 7.0 um (1.8 kOhm)
gave 76.5 degrees and a crossover of 141 MHz at ff_cold, which would cost the low
range its bandwidth at ss_hot.

Logic clocked twice in the range change bench
---------------------------------------------

Failure: in the first range change bench with gain_ctrl in d_cosim, READY rose
5.5 us after reset and 1.0 us after each GL edge, half of the 1,100 and 200
cycles of its hold-offs (hand run of the range_change bench at tt, CLK edges of
0.5 ns).

Cause: the input bridges had two thresholds (0.3 and 0.7 of VDD) and gave x
between them. A CLK edge therefore reached the logic as 0 to x to 1, which
Verilog takes as two rising edges, so every flop clocked twice and each
synchroniser was one stage deep. With 0.1 ns edges no time point fell inside the
band and the fault did not show.

Fix: the bridges switch at one threshold, half of VDD. READY then rises 2.0 us
after each GL edge at every corner, and 11.0 us after reset.

Model of the low range's feedback network
-----------------------------------------

Failure: fitted freely, the low range's feedback network gave a zero and a pole
that nearly cancelled and moved from corner to corner (model bench, low range,
trial fits at the five corners).

Cause: RL in parallel with the network moves its pole and leaves its zero, (RF2
parallel RF3) CF1, where it was, so with both free the fit traded one against
the other. The distributed capacitance of the conducting RL also shows as a
feedthrough of about -0.7 fF, which the high range's fit would refuse as not passive.

Fix: the low range's network is fitted with the high range's zero held, and its
feedthrough may be negative. The fit stays within 0.5% of the data, and the low
range's bandwidth error is at most 4.1% (ff_hot, run U).

Range change bench hung in a clean clone
----------------------------------------

Failure: in a run of `.ci/run` on a clean clone of commit 57bb272, in a folder
whose name held capital letters, the range_change bench hung at ff_cold, and at
the other corners GL never switched.

Cause: ngspice lowercases every line of a deck, the paths of a shell command and
of d_cosim's arguments too, so the compile of gain_ctrl found no source. Without
its compiled image d_cosim waited for the co-simulator and ngspice never ended.
In /work/main, whose path is all lower case, the bench had passed (run U).

Fix: the deck copies the RTL from the nearest folder above the run folder that
holds it and compiles it there, in one shell line with no capital letter, $ or ;.
ngspice lowercases options as well as paths and takes $ for its own, and the deck
that the sign-off tool writes ends a line at its first ;. A failed compile kills
ngspice, so the run fails at once (since the clock moved into Icarus, a failed
compile ends ngspice with an error and exit status 1 instead). With the fix, a hand run of `signoff sim` at
tt in a clone under a folder named with capitals gave the figures of run U.

Mirror headroom under mismatch at ff_hot
----------------------------------------

Failure: mirror_headroom held 1.32 mV at ff_hot at the nominal point, but the
pulse bench at ff_hot with 16 mismatch samples (`signoff sim signoff/doctia.toml
pulse --corner ff_hot --samples 16` on commit b4e9c21) gave -11.6 to +2.5 mV,
negative in 15 of the 16 samples.

Cause: VB1 came from a 2.4 um by 0.2 um diode at about seven times the cascodes'
current density. Its threshold offset and the offset of its feed moved VB1 by
about 6 mV at one sigma, and the nominal point left only about 22 mV of room at
rest for a bottom and a cascode together, of which the pulse edges take about
9 mV on each side.

Attempts, sized first with operating points of the chain at the five corners,
two hot crossings and 16 seeds at ff_hot, then with the pulse, compression and
postloop benches (`signoff sim` on the schematic blocks):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - change
     - mirror_margin_mv at ff_hot
     - other effect
   * - VB1 from a copy of the cascode on a triode stack of nine 13 um / 0.2 um
       devices, bottoms 10 um / 0.2 um, xm8 24 um / 0.3 um
     - 5.7 to 12.8 over 16 samples
     - low_range_compression -1.25 dB at ff_hot, missed
   * - as above, xm8 36 um / 0.3 um
     - -21.9 at rest (operating point)
     - stage1 rests too low for the output cascode
   * - as above, xm8 36 um / 0.15 um
     - 8.1 at rest (operating point)
     - compression -0.91 dB, the output branch keeps only 27 mV of room
   * - bottoms 13 um / 0.2 um, xm8 36 um / 0.15 um, stack devices 14.3 um / 0.2 um
     - 11.8 nominal, 7.4 at worst over 16 samples
     - compression -0.94 dB, postamp_phase_margin 63.1 degrees at ff_cold

Fix: the last row. The VB1 copy runs at the cascodes' density, so a feed error
moves VB1 little, and its stack of bottom-length devices sets the bottoms' VDS
and follows their threshold with temperature. The copy and the stack are each
over 20 um² of gate. The short xm8 lifts stage1's rest level by its threshold,
which the output cascode needs, without losing the drive that the low range's
16 uA pulse needs. The project row mirror_headroom_mismatch holds the margin over
16 samples at ff_hot. The pulse bench reads each device's vdsat from a
mismatch-free copy held at that device's terminal voltages, because the
extraction gives the drawn fingers new names.

Post amplifier drawing
----------------------

Failure: four 80 um by 80 um MIMs for CBP failed the kit's DRC (MIM.g).

Cause: the kit allows at most 5625 um² of MIM in one device.

Fix: CBP is six units of 80 um by 53.32 um (38.46 pF against 38.45 pF), listed
one by one in the schematic.

Failure: in the first drawing of CF2 and C7, the 4 um units with abutted bottom
plates left their top plates 1.42 um apart, under the 1.64 um TopMetal1 spacing,
and a via pad at the joint of the two arrays left a 0.8 um notch. LVS then found
the follower's drain and the CBP ground plate open, because the supply and ground
rails were drawn in Metal1 and Metal2 with no vias between them.

Fix: a 1.6 um gap between units with 1.64 um straps, a pad as tall as the plate,
and Via1 arrays along both rails. The units were later made 3.94 um square (23.9
fF with the kit model's edge term), so that each unit is 24 fF or less: CF2 is 25
units and C7 19 units. With 4 um units, a hand run at tt of the extracted block
put v(inn)/v(FB) within 0.4% of the schematic divider from 1 to 100 MHz; the
3.94 um units were checked in the chain rows only.

Failure: postamp_loop, the post amplifier alone, depends strongly on the source
impedance of INP: 71 degrees at 1 Ohm, 64.6 at 590 Ohm and 60.7 at 1.2 kOhm at
ff_cold.

Cause: TIAO's impedance rises with frequency like an inductor, and a resistor of
its size at the crossover (684 Ohm at 180 MHz at tt) holds less phase.

Fix: none in the circuit. The bench feeds INP through 680 Ohm and states that it
reads about 3 degrees above the chain's postamp_phase_margin (63.9 against 61.0
degrees at ff_cold on the netlists of run U). The chain's row stays the one that
counts for the receiver.

Bias block drawing
------------------

Failure: LVS of bias_ref found the outermost source of the left cascode half
floating, and DRC of bias_dist found a 0.16 um Metal1 notch (M1.b) beside xm5.

Cause: the inner Metal2 bus spanned only the drain strips of xm2, while the
cascode row's source stubs land on that bus; and a 0.4 um via pad on the 0.38 um
VB2 gate strap overhung it by 0.01 um next to the drain tie.

Fix: the bus runs from the first source strip to the last, and the drain tie
starts under the via.

Failure: the four upright 18.25 um units of xr1 need 19.1 um with their heads,
where about 13.6 um was free under the mirror row.

Fix: the units lie along x. Each unit adds the model's two heads of about 35
Ohm, so xr1 reads about 1.1% high and the extracted IB at tt is 19.84 uA against
20.14 uA on the schematic (bias_startup bench at tt).

Miller capacitor fault hung a run
---------------------------------

Failure: with the post amplifier extracted, the planted fault cc_small had to
patch the layout as well as the schematic. At 5.7 um square the Miller capacitor
left the loop so unstable that the postloop run at ff_hot had not finished after
30 minutes, and the fault was reported as not caught (run of `signoff run
signoff/doctia.toml` on commit ea884d7).

Fix: the fault draws the capacitor at 9 um square, half the side. The loop then
has -2.4 to 13.3 degrees of margin at the five corners and every run finishes.

Deck parameter named like a subcircuit
--------------------------------------

Failure: every chain bench stopped with "Undefined parameter [ambient]" once the
block ambient was in the netlist.

Cause: ngspice's parameter table does not tell a subcircuit from a parameter of
the same name (a five-line deck shows it).

Fix: the steady photocurrent is the deck parameter ambient_current.

Ambient amplifier gain
----------------------

Failure: the first error amplifier, a single stage of 5 transistors, moved the
settled V(FB) - V(IN) by 5.7 mV between 0 and 20 uA of light at tt, a gain of
about 60 (hand operating points on the schematic).

Fix: a second stage (xa5, xa6) with CC and RZ. The settled error now moves by
under 0.2 mV over the range. The vm side of the pair is one finger narrower, so
with no light the amplifier runs AMB to VSS. The first try, 11 against 12
fingers, offset it by 3.6 mV, which left 0.29 uA of the light uncancelled in the
low range. The pair now uses 23 against 24 fingers.

Acquisition
-----------

Failure: after power-up with 20 uA, TIAO swung between its floor and VDD with a
period of about 20 us while ACQ was high, and it took 150 us to settle (hand
runs at tt).

Cause: sp reached VQ only through RS1 and CF1 (10 us), so the amplifier held
AMB near sp while sp was still rising. The second stage could also source only
1.25 uA into CI, which is less than the acquisition resistors ask for, so the
loop slewed in both directions.

Fix: RB1 and RB2 (100 kOhm) shorten both sense filters to 0.5 us while ACQ is
high, and the second stage runs at four VB5 units (5 uA). At tt the loop
acquires in 2.9 us.

HOLD kick
---------

Failure: each HOLD edge moved OUT by 32 to 122 mV (ambhold bench, five
corners).

Cause: the integrator's input switch sat at vm. Through CI, AMB follows any
charge put on vm, so the switch's charge reached MA's gate at once.

Fix: every switch of the integrator sits at the FB end of its resistor. The
switch on sp is minimum size and has a half-size dummy. The kick is now 0.5 to
1.4 mV and the droop in 10 us is at most 0.17 mV (ff_hot).

Overload between shots
----------------------

Failure: a 50 uA overload between shots under 20 uA of light left TIAO 5 to
12 mV off its level 2 us later, against 2 mV (ambovl bench, five corners,
the ambient block's schematic beside the extracted chain).

Causes, found one at a time:

- The overload comparator's output swings only to TIAO's floor plus a vsg, which
  at ff_hot stays under an inverter's threshold, so the hold never engaged there
  (12.5 mV). A strong sink on a weak load now follows each comparator.
- The timers' current sources hung on VB5 and kicked it through their gate
  overlap whenever their drains swung, which moved the amplifier's bias. They now
  hang on local lines of their own, and VB5 has 1 pF to VDD.
- Before the switch opened, FB's fall reached the resistors' bodies on the
  integrator's side, and their charge went into CI. A 20 kOhm, 2 pF filter now
  delays FB by 40 ns.
- When the hold ended, RS1's body, lifted with IN by the clamp, shared its charge
  with sp, and the integrator took in TIAO's recovery. Both switches now close
  0.5 us after the hold ends.

Attempts: the input switch at vm (7.3 to 13.4 mV); minimum switches at the FB
end with a dummy on sp (5.2 to 12.4 mV); 1 pF on AMB (9.2 to 12.4 mV); the
comparators of SETTLED moved to sa and back (5.4 to 12.4 mV); the switch of sp
at the IN end (1.3 to 12.5 mV, with a 11 to 38 mV HOLD kick, withdrawn); the
release delay and the local lines (1.6 to 2.7 mV at four corners); the
comparator's output stage (1.3 to 2.7 mV at all five); the FB filter, 0.14 to
0.31 mV.

Power-up without light
----------------------

Failure: after power-up with no light OUT took about 40 us to come within 4 mV
of rest (powerup bench, 103 mV off at 20 us in CI on commit f8547fc), against the
project row's 11 us.

Cause: CI starts empty, so AMB rises with sp as the amplifier brings vm up to
it, and MA sinks a few uA. The loop can only turn MA off again as fast as its gm
allows, which falls with its current, so OUT returned as 1/t.

Fix: for the first 4 us of ACQ, and from power-up, a reset holds AMB at VSS and
vm at FB, so CI starts from the dark state. The powerup bench raises ACQ for the
first 40 us, as the range control logic will. The switches of ACQ move in about
100 ns, because at the end of ACQ their charge reached IN through RB1 and kicked
OUT by 4 mV at ff_cold.

Offset row that judged the mean
-------------------------------

Failure: the row ambient_offset, meant to hold the error amplifier's random
offset under 2 mV at three sigma, was written with the sign-off tool's statistic
3sigma, which judges the mean plus and minus three sigma. Its figure in run AE
was -0.34 mV against a lone maximum of 2 mV, and it would have passed a spread
twice as wide.

Cause: the amplifier's mean offset is set near -2 mV on purpose, so that MA
stays off with no light, and a negative mean passes any maximum.

Fix: the row judges one sigma of its 16 samples (statistic sigma), at most
0.666 mV. Run AF judged it at 0.633 mV (three sigma 1.90 mV).

Merged fingers that changed the rise time
-----------------------------------------

Failure: the first netlist with Magic's parallel fingers merged gave a rise time
of 4.29 ns at tt against 3.88 ns for the same extraction finger by finger (pulse
bench, hand run on the netlists of run AG), while every dc figure agreed to five
digits.

Cause: the merge summed each group's width and gave the finger count as ng. The
PSP model then scales its capacitances per finger differently from separate
devices: a four-finger sg13_lv_nmos at 0.4 V gave 14% less gate capacitance at
100 MHz as one device with ng = 4 than as four devices.

Fix: tools/merge_fingers.py keeps the finger's own width and gives the count as
m, with each junction area and perimeter the mean over the fingers on the side it
belongs to. The model multiplies every current and charge by m, so the merged
device is the same, and the pulse bench at tt gave the figures of the separate
fingers to the last printed digit in a third of the time.

Mismatch: the kit draws each device's threshold and mobility shifts with a sigma
of 1/sqrt(m w l), so for those the merged device's one draw has the spread of the
mean of its fingers' draws. Its width and length draws (4 nm and 2 nm) are
absolute and not scaled by m, so a merged device draws them once for all its
fingers, and that part of its spread is sqrt(m) times that of separate fingers:
the merged netlist overstates it. The pulse bench's 16 samples of run AJ (merged)
against the same samples rerun by hand on the unmerged netlists of the same run
(which give run AF's figures to the printed digit):

========================  ====================  ====================
figure, corner            merged: sd, span      unmerged: sd, span
========================  ====================  ====================
amplitude_mv, tt          0.83, 189.4 to 192.3  0.56, 190.4 to 192.5
offset_mv, tt             2.20, -4.23 to 3.76   3.36, -5.07 to 6.26
mirror_margin_mv, tt      1.23, 25.2 to 29.8    1.49, 24.5 to 29.9
mirror_margin_mv, ff_hot  1.92, 5.72 to 13.1    1.65, 7.41 to 13.2
amplitude_mv, ff_hot      0.81, 172.0 to 175.0  0.54, 172.9 to 175.1
offset_mv, ff_hot         2.05, -3.63 to 4.07   3.21, -4.80 to 6.34
========================  ====================  ====================

The row ambient_offset (one sigma of 16 samples of the ambloop bench at tt under
20 uA) gives 0.507 mV merged (run AJ) against 0.633 mV unmerged (run AF).
With 16 samples a sigma is known to about 18%, so the ratios of 0.65 to 1.5 are
inside the two-sided 95% band of equal spreads (0.59 to 1.69) and show no clear
bias either way; the draws of each sample differ, so single samples move (the worst
mirror margin at ff_hot is 5.72 mV against 7.41 mV). Every row under mismatch
stays met on the merged netlists, whose width and length draws can only widen the
spread.

Operating points of the merged netlists
---------------------------------------

Failure: with the merged netlists (run AJ), three runs at ss_cold that had
converged finger by finger found no operating point: ambloop with 0.5 uA in the
low range, ambstep in the low range and, under the planted fault
low_local_length, loop in the low range ("Transient op failed, timestep too
small"). Two more, ambloop with 20 uA in the high range and loop in the low range,
converged only through ngspice's transient fallback, whose end state is not a
settled DC point: in hand runs of the loop bench the fallback's loop gain was up
to 3.8% off the DC point's, and once 92 times off.

Cause: no Newton start converges on its own. The first iteration gives NaN at
every node unless nearly every node is set, and dynamic gmin stepping then meets
a fold near 0.8 uS (hand runs with ngdebug), where the weak start-up of the
bias reference and the 0.2 uA timers of the ambient block cannot hold their
nodes against gmin. Whether the steps pass the fold depends on small details of
the netlist: merging the pre-TIA alone, or the bias reference alone, made the
ss_cold ambloop run fail, and the same run finger by finger passes after steps
down to 1.5 nS. A smaller gmin factor (2 or 3) mended some runs and broke others
(ambstep at ff_cold), and the transient fallback with the supplies ramped over
10 us to 1 ms ended at states off the DC point. With every node set to the DC
point of the unmerged netlist, Newton converges at once (0.7 s), so the DC point
itself is sound and the same in both netlists (loop gain within 1e-7 of each
other when both converge).

Fix: nodesets in the three benches: AMB near MA's gate voltage for the light
(parameter amb_start: 0.3 V plus 0.25 V times the square root of the light over
20 uA, 12 mV dark) in loop, ambstep and ambloop, and in ambloop the integrator's
input side (vm, rf, fbf, sp, sn, sa) at 0.4 V. The five corners of the three
benches then converge without the transient fallback, and their figures are those
of the DC points found before (loop 72.056 against 72.057 deg at ss_cold in the
low range, ambient_settling 217.97 us at ss_cold, ambient_loop_phase_margin 86.0
deg at ff_cold). This is a start that passes, not a cure: the chain's operating
point stays fragile, and with ACQ high 7 of 20 ambloop runs still fail or fall
back to the transient (signoff/pending).

Figures that moved with the merged netlists
-------------------------------------------

Failure: against run AF (finger by finger), run AM (merged) moved figures that
have no mismatch: ambient_powerup_acquisition from 46.1 us (worst, ff_cold) to
55.9 us (worst, ff_hot), ambient_range_acquisition from 60.7 to 48.9 us (worst,
ff_hot, low range before the edge), and clamp_share at tt from 0.618 to 0.603%
(worst 0.956% at ff_hot in both).

Cause: the same run folders of run AM rerun by hand on the unmerged netlists give
run AF's figures (ambacq 46.08 us at ff_cold and 41.35 us at ff_hot against 43.88
and 55.89 merged; ambrange 60.67 us at ff_hot and 40.56 us at ff_cold against
48.95 and 43.32; clamp share 0.618% at tt), so the merge moves them, while the dc,
ac and pulse figures agree to the printed digit. These figures are read from
long transients at points that small differences of the time steps move: the
acquisition times end where TIAO last leaves a 10 mV window and SETTLED last
falls after ACQ, with the acquisition loop ringing at ff_hot (its margin is -22
deg there, signoff/pending), and the clamp's share is the peak of a current
that rises steeply at the pulse's top (peak 96.4 against 98.9 nA, 0.25 ns apart).
Not traced further.

Fix: none; both acquisition rows stay met (at most 100 us) either way, and the
acquisition loop's repair should take the ringing, and with it the spread of
these times, away.

Acquisition loop's peak near 2.3 MHz (open)
--------------------------------------------

Failure: with ACQ high at ff_hot, 20 uA, high range, ambient_acquisition_phase_margin
reads -22.2 deg (run AM; at least 45 deg).

Cause, as far as found: hand reruns of that run folder of run AM, one change at a
time to the ambient block. The loop gain crosses 0 dB near 0.5 MHz with about 73
deg, falls to -2.9 dB at 1 MHz and then peaks again to +0.87 dB at 2.24 MHz, with
the phase wrapped past -180 deg. The margin is read at that last crossing. The
peak's frequency hardly moves with the error amplifier's compensation, and the sense
path leaves it unchanged (rb1 three times longer, its ACQ switch held open, or cf0
cut to 2%: -21.1, -20.5 and -14.7 deg). Its height with each change:

==============================================  ==================  ============
change (one at a time)                          peak above 0.8 MHz  margin (deg)
==============================================  ==================  ============
none                                            +0.87 dB            -22.2
xrz 20.4 kOhm (three times)                     -0.23 dB            72.7
xrz 40.8 kOhm (six times)                       -1.13 dB            72.9
xa5 and xa6 doubled (twice the output current)  -1.93 dB            73.5
xrz three times and xa5, xa6 doubled            -2.72 dB            73.7
xcc 2 pF                                        -2.36 dB            63.1
xca 3 pF                                        +3.79 dB, 1.78 MHz  -53.8
acquisition resistors doubled (half the gain)   -4.40 dB            82.0
==============================================  ==================  ============

A resistor in series with CI (rppd, 6.8 to 34 kOhm, a zero against a feedthrough
of CI) raised the peak instead, to +1.91, +3.01, +4.07 and +6.07 dB for 6.8, 13.6,
20.4 and 34 kOhm, so the peak is not CI's feedthrough.

Fix: none yet. Every change in the table but the larger xca removes the last
crossing at this point, but none leaves 6 dB of gain margin over the peak. Halving the acquisition gain would also
slow the acquisition rows. Nothing here was run at the other corners. The peak's
source is the next thing to find.

Range change clock
------------------

Failure: the range_change bench took about 17 CPU-minutes a corner (85 in all,
the largest share of CI), because its 100 MHz clock was an analog PULSE source
whose 5,000 edges were each a breakpoint of the whole extracted chain's
transient (128,364 time points at tt).

Fix: the clock toggles inside Icarus, in a wrapper of the bench's own
(benches/gain_ctrl_clock.sv) around the unchanged RTL. Its edges never reach
ngspice, which cuts its step only when GL or READY change (1,679 time points at
tt), so a corner takes 12 to 17 CPU-seconds on the merged netlists (run AI, under
load). An XSPICE d_osc clock also worked, at about 8% more
CPU. The first rise comes 4.75 ns after the input bridges pass an edge of
RST_N, RANGE_REQ or WINDOW, as before. Every figure stayed within 0.25% at every
corner. ready_low_us and ready_high_us moved by up to 0.21 ns and now read
1999.92 to 1999.94 ns at every corner, because the analog clock reached the logic
at the first time point above half of VDD plus the bridge's 1 ns, and each edge
carried a few tenths of a nanosecond of the transient's step. At ff_hot
settle_low_us and settle_high_us moved by -0.19 and +0.38 ns (0.03% and 0.17%):
without the clock's breakpoints the step grows to its 50 ns limit in OUT's slow
tail, so the band crossing is interpolated over fewer points. A hand run with a
1 ns maximum step gave 0.568323 and 0.229357 us.

Operating points with ACQ high
------------------------------

Failure: with ACQ high, 6 of the 20 runs of the ambloop bench at the five corners
(both ranges, 0.5 and 20 uA) found no operating point ("Transient op failed,
timestep too small"), with rhigh's "voltage is greater than specified by vmax"
warnings along the integrator string xrh1 to xrl6, and each took about five
minutes to fail (run AH). At ff_hot, 20 uA, high range the loop's margin was
-22.2 deg with its crossover at 2.6 MHz.

Tried: at ss_cold, 0.5 uA, high range, nodesets of the string's nodes from the
operating point with ACQ low (where it converges in 2 s), and then nodesets of
every node from it. Neither converged. The row stays pending for the ambient
block's repair.

Runs
----

Each figure in the project's documents names the run that made it.

- Run A: ``signoff run signoff/doctia.toml`` on commit a38e252, schematics, first cut.
- Run C: ``signoff run signoff/doctia.toml`` on commit 1e944e7, schematics, bleed sources.
- Run D: ``signoff sim signoff/crossings/crossings.toml loop postloop startup ac`` at the seven crossings on commit 1e944e7, schematics.
- Run E: ``signoff run signoff/doctia.toml`` on commit 556074f, pre-TIA extracted.
- Run G: ``make crossings`` (without pulse) on commit 556074f, pre-TIA extracted.
- Run H: ``signoff run signoff/doctia.toml`` on commit ac59672, pre-TIA extracted.
- Run I: ``make crossings`` on commit ac59672, pre-TIA extracted.
- Run K: ``signoff run signoff/pretia.toml`` on commit ac59672, pre-TIA extracted.
- Run L: ``signoff run signoff/doctia.toml`` on commit f09c2c4, pre-TIA extracted.
- Run M: ``make records`` on commit f09c2c4, model fitted at tt, ss_hot and ff_cold, chain checks with the pre-TIA extracted.
- Run N: ``signoff run signoff/pretia.toml`` on commit f09c2c4, pre-TIA extracted.
- Run P: ``signoff sim signoff/doctia.toml pmos_fingers`` at the five corners on commit 1e944e7, kit devices only.
- Run Q: ``signoff sim signoff/doctia.toml switch_ron`` at the five corners on commit b59b357, kit devices, VQ from the chain with the pre-TIA extracted.
- Run R: ``signoff run signoff/doctia.toml`` on commit 0369b42, pre-TIA extracted, both ranges.
- Run S: ``signoff run signoff/pretia.toml`` on commit 0369b42, pre-TIA extracted.
- Run T: ``make crossings`` on commit b59b357, pre-TIA extracted, both ranges.
- Run U: ``signoff run signoff/doctia.toml`` on commit 2065b61, pre-TIA extracted, both ranges, the logic in d_cosim in the range change.
- Run V: ``make cdiode`` (1 to 4 pF in steps of 0.5 pF) on commit 2065b61, pre-TIA extracted, both ranges.
- Run X: ``make cdiode`` on commit c04ff44, pre-TIA extracted, both ranges.
- Run W: ``make records`` on commit 2065b61, model fitted at tt, ss_hot and ff_cold, chain checks with the pre-TIA extracted.
- Run Y: ``signoff run signoff/doctia.toml`` on commit 6673248, four blocks extracted, both ranges, the logic in d_cosim in the range change.
- Run Z: ``signoff run`` of signoff/pretia.toml, postamp.toml and bias.toml on commit 6f938c2, each block alone, extracted.
- Run AA: ``make crossings`` on commit 6673248, four blocks extracted, both ranges.
- Run AB: ``make cdiode`` on commit 6673248, four blocks extracted, both ranges.
- Run AC: ``make records`` on commit 6673248, model fitted at tt, ss_hot and ff_cold, chain checks with the four blocks extracted.
- Run AD: ``signoff run signoff/doctia.toml`` inside ``.ci/run`` on a clean clone on commit 75cdcab, four blocks extracted, the ambient block's schematic, both ranges, the logic in d_cosim in the range change.
- Run AE: ``signoff run signoff/doctia.toml`` inside ``.ci/run`` on a clean clone on commit 923daff, as run AD, after the mends of commit 3662a2f; SIGNOFF PASS with every planted fault caught.
- Run AF: ``signoff run signoff/doctia.toml`` inside ``.ci/run`` on a clean clone on commit 10244e1, as run AE, with ambient_offset judged as one sigma; SIGNOFF PASS.
- Run AG: ``signoff run signoff/doctia.toml --only spec`` on a clean clone of
  commit 6f0247f, four blocks extracted finger by finger, on a machine loaded by
  other simulations; the range_change runs hit the tool's 30-minute time-out.
- Run AH: ``signoff sim signoff/doctia.toml ambloop --at acq=1`` at the five
  corners, both ranges, 0.5 and 20 uA, on commit 6f0247f with the merged
  netlists that commit 8fcb0a7 brought in.
- Run AI: ``signoff sim signoff/doctia.toml range_change`` at the five corners by
  hand, on the merged netlists, with the clock inside Icarus, on the tree that
  became commit 8fcb0a7; the co-simulation's cost per simulated us.
- Run AJ: ``.ci/run`` on a clean clone of commit f2f621d, empty HOME, merged
  netlists; 779 s and 82.9 CPU-minutes (GNU time), doctia SIGNOFF FAIL: three
  operating points at ss_cold failed with the merged netlists ("Operating points
  of the merged netlists"), the three block configurations SIGNOFF PASS.
- Run AK: ``make records`` (linearity and walk at the five corners) on the tree of
  commit bf63014, four blocks extracted with merged fingers; walk ran before the
  chain's 1 dB point was added to linearity, with the same walk code.
- Run AL: ``make cdiode`` on commit bf63014, ac and loop benches at ss_hot and
  ff_cold, both ranges, 1.4 to 3 pF, merged netlists with the ambient block.
- Run AM: ``.ci/run`` on a clean clone of commit bf63014, empty HOME, idle 8-core
  machine; 647 s and 66.2 CPU-minutes; doctia SIGNOFF OPEN (48 of 49 spec items,
  5 of 5 faults; ambient_acquisition_phase_margin open), bias, postamp and pretia
  SIGNOFF PASS.
- Run AN: ``.ci/run`` on a clean clone of commit 2b765c8 (run AM's code with the
  documents and the datasheet generator after it), empty HOME, idle 8-core
  machine; 631 s and 64.6 CPU-minutes; the same verdicts, and values.csv of
  doctia the same as run AM's line for line.
- Run AO: ``.ci/run`` on a clean clone of commit 6ca6af9 (each model deck in a
  folder of its own), with the lock folder beside it, idle 8-core machine; 626 s
  and 63.9 CPU-minutes; the same verdicts, and values.csv of doctia the same as
  run AM's line for line.
- Run AP: ``make netlists records`` on a clean clone of commit 1f22094 (run AM's
  circuits, benches and model with the documents' generators after it); 676 s and
  53.2 CPU-minutes; every figure of the datasheet's records sections the same as
  run AK's to the printed digit.
- Run AQ: ``make cdiode`` in the same clone after run AP; 114 s and 14.2
  CPU-minutes; the sweep tables the same as run AL's.
- Run AR: ``.ci/run`` on a clean clone of commit 00c86b3, with the lock folder
  beside it and an empty HOME, idle 8-core machine; 802 s and 81.6 CPU-minutes,
  each bench about 1.3 times its CPU time of run AO on the same decks; the same
  verdicts, and each figure that the README's results table and the datasheet
  printed from run AM the same to the printed digit.
- Run AS: ``.ci/run`` on a clean clone of commit e326e5e (run AR's code with the
  datasheet generator's mends after it), with the lock folder beside it and an
  empty HOME, idle 8-core machine; 691 s and 70.4 CPU-minutes; the same verdicts,
  and values.csv of doctia the same as run AR's line for line.

CI time before the budget
-------------------------

Failure: CI outgrew its time. The whole of CI (``.ci/run`` on a clean clone of
commit 923daff, in a folder named with capitals, with an empty HOME, run AE) took
4383 s of wall time and 16007 s of CPU (15893 s user, 114 s system) on an 8-core
machine, with 419 tests and all four configurations at SIGNOFF PASS; its doctia
configuration spent 1828 s in the spec phase and 2400 s on the five planted
faults. Before the ambient block (commit aa17b46) it took 2347 s and 10169 s, with
397 tests. With only the pre-TIA drawn it took 665 s and 2610 s (commit 5bea0d0),
and 232 s and 935 s before the range control logic (commit 589a112). On commit
6f0247f the design review timed it at 88.8 minutes and 309 CPU-minutes on the idle
machine (GNU time), with the faults phase at 51 of signoff's 60 minutes, and on a
machine loaded by other simulations the rerun of the model bench by the fault
cf1_large hit that time-out (102 minutes in all); run AG (the spec phase alone on
a clean clone of 6f0247f, on a loaded machine) saw range_change hit the tool's
30-minute time-out.

Cause: the extracted blocks' drawn fingers (Magic writes each finger as a device,
260 in the post amplifier) made every chain run solve a large netlist; the
range_change bench's 100 MHz clock was an analog source whose 5,000 edges were
breakpoints of the whole chain (about 85 CPU-minutes); the model fit ran one long
deck a corner, both ranges one after the other (6 to 16 minutes a corner, twice
with cf1_large); the three block configurations ran after doctia's; and the own
tests ran in one process (7.6 minutes).

Fix: the chain's netlists with parallel fingers merged (tools/merge_fingers.py,
about a third of the time a run; "Merged fingers that changed the rise time"
above), the range change's clock inside Icarus ("Range change clock"), the model
fit in small decks run side by side (model 2.1 CPU-minutes for the five corners in
run AM), the block configurations beside doctia's, and the tests in four workers.
Run AM (``.ci/run`` on a clean clone of commit bf63014) took 647 s of wall time
and 66.2 CPU-minutes, with every row, corner, condition, sample count and planted
fault of 6f0247f; run AO, on commit 6ca6af9, took 626 s and 63.9 CPU-minutes, and
the README's CI table gives its split.
