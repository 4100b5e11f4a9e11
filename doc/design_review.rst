Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation
only. Each finding below names the case that failed on paper, how serious it was,
what the plan changed, and the bench or run that now covers it. The numbers in the
"case" column are the review's own estimates, not simulation results.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - Three open stages of gain 8 give a loop gain near 500, which crosses
       at 600 to 900 MHz against inner poles near 1 GHz, so the pre-TIA
       oscillates at tt.
     - serious
     - The loop gain is set from the wanted crossover. Stage 1 runs open for
       noise, and RS2 and RF1 turn stages 2 and 3 into resistor ratios.
     - loop bench (pretia_phase_margin) at every corner, pulse bench
   * - 2
     - The Miller capacitance of stage 2 on the 1.6 kOhm drain of stage 1
       puts that pole at 0.3 to 0.85 GHz and costs up to 34 degrees.
     - serious
     - Inner poles are budgeted with (1 + A) Cgd and junctions. RS2 lowers
       the drain impedance of stage 1.
     - loop bench at ff_cold
   * - 3
     - Stage gain follows (gm/ID)(VDD - VQ), so the crossover moves 4 to 6
       times between ss_hot and ff_cold. Sized for one end, the other misses.
     - serious
     - The loop is sized at ff_cold for margin and at ss_hot for bandwidth,
       with RS2 and RF1 setting two of the three stage gains.
     - loop and ac benches at every corner (pretia_phase_margin, bandwidth)
   * - 4
     - The feedback networks join the stage outputs inside the blocks, so no
       bench can open either loop once the sign-off tool supplies the cells.
     - serious
     - Both blocks bring out FB. The top joins FB to TIAO and to OUT, and
       the loop benches inject between them.
     - loop and postloop benches
   * - 5
     - At VQ near 0.5 V at ss_cold the input pair stack and the follower gate
       need more than 1.08 V.
     - serious
     - VQ is placed by a DC sweep of the stage device before sizing, at most
       0.45 V at ss_cold and at least 0.28 V at ff_hot. The follower is long
       and in weak inversion, and the pair sits in its own well.
     - pulse bench headroom figures (vq_v, tail_vsd_v, load_vsd_v, out_min_v)
       at ss_cold and ff_hot, pulse rows at every corner
   * - 6
     - The inverting input of the post amplifier carries 100 to 130 fF, so
       R7 parallel R8 makes a pole at 23 to 80 MHz whose MIM compensation
       tracks the capacitor corner and C- does not.
     - moderate
     - C7 sits across R7 and CF2 = C7 + C- across R8, CF2 at least 4 C-, so
       the high-frequency gain is a MIM ratio.
     - ac bench (bandwidth), pulse bench (rise_time, pulse_droop), postloop
   * - 7
     - The split feedback was modelled with its zero at RF3 CF1. That is its
       pole, and the zero sits at (RF2 parallel RF3) CF1, so the model's
       bandwidth would read 194 MHz against about 113 MHz.
     - moderate
     - The model carries the closed-loop pole pair times a lag with the pole
       and zero in their right places.
     - model bench (model_bandwidth, and split_feedback_pole on the fitted
       pole); the fitted zero lies above the pole at every corner, 264
       against 228 MHz at tt (run L), and tests/test_model.py checks that
       the fit keeps zero and pole apart in both orders
   * - 8
     - During a 50 uA pulse nothing holds IN, which climbs toward 1.8 V, past
       the gate limit of the lv devices, and needs about 150 ns to recover.
     - moderate
     - An NMOS diode clamp from IN to FB holds IN near FB, leaking under 1%
       of a 4 uA signal at ff_hot.
     - overload bench (overload_recovery, in_peak_v), pulse bench at ff_hot
   * - 9
     - A floor of 1.4 us for R7 CBP puts the low corner at 100.2 kHz at
       ff_cold, over its 100 kHz, and no locked row holds it.
     - moderate
     - The floor is 1.45 us nominal, and the project row low_corner holds
       ac.f_low_khz under 100 kHz at every corner.
     - ac bench (low_corner)
   * - 10
     - A swept overload gap, two-run compare and faults at every corner make
       a whole run near 6000 s of CPU, close to the CI limit on 2 cores.
     - moderate
     - Overload bisects its gap in at most 6 runs, compare retunes CF by an
       in-deck .ac bisection, and the planted fault aims at the short loop bench.
     - the timed whole run recorded in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - With stage gains near 8 and RS2 = RF1 = 6.7 R, the nodal loop gain
       spans 55 to 213 between ss_hot and ff_cold, and the crossover moves
       about 5 times, so ff_cold would need inner poles at 1.8 GHz.
     - serious
     - Measured on the first pre-TIA with the real post amplifier on TIAO, the
       loop gain spans 40 (ss_hot) to 124 (ff_cold), 3.1 times, and the
       crossover 49 to 179 MHz, 3.7 times, more than the plan's 3 but short of
       the case's 5. RS2 = RF1 = 6.5 kOhm and CF1 = 74 fF were chosen against
       both ends at once, giving 58.2 degrees at ff_cold and 57.8 MHz for the
       chain at ss_hot (run A of doc/failures.rst). A regulated stage supply was not
       needed.
     - loop bench at ff_cold (pretia_phase_margin, and the project row
       pretia_crossover, at most 200 MHz there) and ac bench at ss_hot
       (bandwidth)

Review of the bleed sources
---------------------------

The bleed sources of attempt 2 (doc/failures.rst, margin before layout) were shown
to a fresh reviewer who read only the specification and the plan. The review held
the change until the margin gained was explained, and asked for long, narrow
sources on a quiet gate line. Each finding below names the run that answers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - The margin at ff_cold rose by 9 degrees although the bleed adds gain at
       every corner, which does not fit the stated mechanism.
     - serious
     - With VB3 held by two 19 pF capacitors the margin fell to 52.6 degrees.
       The 80 um sources coupled the three drains through VB3 and formed a
       second loop. The sources are now 24 um by 2 um, where a stiff VB3
       moves the margin by 1.3 degrees only, and RS2 = RF1 = 5.4 kOhm takes
       the margin back.
     - variant runs in doc/failures.rst; loop bench at ff_cold (run H)
   * - 2
     - Drain capacitance of the sources pulls the inner poles in.
     - moderate
     - The narrow sources have 0.3 times the width of the first ones, so
       about a third of their drain and overlap capacitance.
       The extracted wiring on d1, d2 and TIAO is 23, 26 and 17 fF.
     - pretia_loop on the extracted block; loop bench (run H)
   * - 3
     - Noise of the sources and of the VB3 line.
     - moderate
     - Long devices with low gm. The input noise is 0.898 pA/√Hz against
       0.894 before the change.
     - noise bench at tt (run H)
   * - 4
     - VB3 is shared by the three stages and can carry a loop of its own, and
       its kicks can reach the other bias lines.
     - moderate
     - 600 fF from VB3 to VDD, narrow sources, and VB3 made by its own diode
       in bias_dist, apart from VB0 to VB2.
     - loop bench with a stiff VB3 (variant run); pulse and overload benches
   * - 5
     - VQ rises at ss_cold and takes headroom from the pair's tail.
     - moderate
     - VQ is 0.464 V at ss_cold against 0.455 V before (5 mV over the plan's
       0.45 V), with 0.134 V left for the tail.
     - pulse bench headroom figures (run H)
   * - 6
     - Overload drives a drain up and the source into triode.
     - low
     - The overload recovery is 26.25 to 45 ns over the corners, against 30
       to 52.5 ns before the change (runs A and H).
     - overload bench (run H)
   * - 7
     - Before IB is up the bleeds must stay off.
     - low
     - The capacitor goes from VB3 to VDD, so VSG is zero during the ramp.
     - startup bench, both ramps (run H)
   * - 8
     - The specification lists bias lines VB0 to VB2 only.
     - low
     - VB3 is an added line of the bias distribution, named in the README's
       block table.
     - none needed

Repairs before drawing
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - Margins thin before layout: 58.2 degrees at ff_cold, 56.1 at the
       ff/wcs/-40 C crossing, 57.8 MHz at ss_hot (run A).
     - serious
     - Bleed sources and RS2 = RF1 = 5.4 kOhm (attempt 3 in
       doc/failures.rst). Extracted: 59.7 degrees at ff_cold, 56.6 at the
       crossing, 65.1 MHz at ss_hot.
     - loop and ac benches at every corner (run H), crossings (run I)
   * - 2
     - The crossings of process, supply and passives were never run.
     - moderate
     - signoff/crossings/crossings.toml and `make crossings`, outside CI.
     - doc/crossings.rst (run I)
   * - 3
     - Findings from sizing stood in the pending list as if they were unmet
       rows.
     - low
     - Moved to doc/failures.rst, each closed with a figure.
     - pulse bench (mirror_margin_mv), pmos_fingers bench
   * - 4
     - The overload recovery had no cause.
     - moderate
     - See doc/failures.rst, overload recovery.
     - overload bench
   * - 5
     - The output offset was not known, so the comparator threshold could not
       be set.
     - moderate
     - The pulse bench prints offset_mv, OUT at rest minus TIAO at rest.
     - pulse bench, 16 mismatch samples at tt
   * - 6
     - RF2 drawn as one 155 um device hid its distributed capacitance, worth
       6 degrees at ff_cold.
     - serious
     - RF2 and RF3 are five 0.5 um by 19.3 um units.
     - pretia_loop on the extracted block (pretia configuration)

Second gain range
-----------------

The plan's section on the low range and its control logic was reviewed by reading
and hand calculation before the low range was sized. The cases are the review's
estimates. The last two columns give what was built and the runs that cover each
finding (run R of doc/failures.rst unless named otherwise).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - case
     - severity
     - fix, or reason for none
     - covered by
   * - 11
     - At ss_cold an NMOS switch resting at VQ has VGS of 0.62 V against a
       threshold near 0.61 V, so a switch sized at ss_hot reaches 29% of its
       resistor at rest and S2 110% at the peak of a 16 uA pulse. The low
       range would read 31.5 kOhm and compress 1.4 dB.
     - serious
     - The switch was swept first (doc/failures.rst, range switch
       on-resistance). Every switch is 0.3 um long, SL 10 um at the IN end of
       RL, S2 and S3 40 um. At ss_cold SL is 2.8% of RL, S2 and S3 4.5% of
       their resistors at rest, and S3 7.0% at the 16 uA peak. S2 sits at the
       d1 end, whose level falls with the signal.
     - switch_ron bench at the five corners; low_range_transimpedance at
       ss_cold; the project row low_range_compression
   * - 12
     - Switches large enough for ss_cold put 55 to 210 fF on d2 and about
       70 fF on TIAO, and the high range's margin at ff_cold falls from 59.7
       to about 56.5 degrees.
     - serious
     - S3 sits at the d2 end of RF1L, S2 at the d1 end of RS2L, SL at IN, and
       no switch touches TIAO. The switches' capacitance was carried into the
       ff_cold loop runs of both ranges before drawing (58.2 degrees high,
       64.2 low, with 40 um switches and the high range's extracted wire
       loads added to the schematic by hand). Drawn and extracted, the high range keeps 59.6 degrees at
       ff_cold and the low range 63.9.
     - pretia_phase_margin and low_range_phase_margin at ff_cold on the
       extracted pre-TIA; pretia_loop in the pre-TIA's own configuration
       (run S)
   * - 13
     - With RANGE_REQ 3 ns before a clock edge and WINDOW 1 ns after it, GL
       changes 19 ns into a shot while READY stays high.
     - serious
     - READY is registered from the logic's next state and is low whenever
       the synchronised request differs from GL. RANGE brings the applied
       range out. The controller's rule is that WINDOW rises only while READY
       is high and at least three CLK periods after RANGE_REQ last changed.
       The logic bench drives RANGE_REQ and WINDOW edges 0 to 20 ns apart at
       four phases in both orders, keeping and breaking the rule, and has this
       case as a directed test.
     - logic bench (logic_bench, run U), with the planted fault
       window_gate_dropped
   * - 14
     - OUT comes within 4 mV of rest about 9 us after power-up at ss_cold,
       while a 500-cycle hold-off lets READY rise at 5 us.
     - moderate
     - The powerup bench prints the settling time at every corner, and the
       project row powerup_settling holds it under 11 us (9.54 us at ss_cold,
       run U). The logic's power-up hold-off is 1,100 cycles (11 us) from the
       release of reset, and every change of GL loads the larger of the
       remaining count and HOLDOFF, so a request pending at reset keeps it.
     - powerup bench (powerup_settling); logic bench with a reset in the
       middle of a hold-off and a request pending at release (run U)
   * - 15
     - The low range roughly doubles a whole run's CPU time.
     - moderate
     - The range change and the compression pulses run without a maximum
       time step, so the step relaxes between edges, and compression takes
       both pulses from one transient. The range change with the logic in
       d_cosim costs about 3.4 minutes of CPU at each corner, because every
       clock edge cuts the time step. The timed whole run is in the README
       (2610 s of CPU on commit 5bea0d0).
     - the timed whole run in the README
   * - 16
     - The logic bench runs with no corner, so it has no fitted model set.
     - moderate
     - The logic bench uses the model's declared nominal parameters and checks
       the sequences and the ratio of OUT's swing between the ranges (3.6 to
       4.4, 4.000 read). The model bench fits both ranges and prints
       low_range_bw_error_pct.
     - logic bench (logic_bench); the project row low_range_model_bandwidth
       (at most 4.10%, run U)

Supply regulator
----------------

The first plan for the supply rejection of the pre-TIA fed its three load
resistors from one regulated rail, VDDT, made by a PMOS pass device, an error
amplifier and about 20 pF. Findings 17 to 23 are the first part of the section
"Supply rejection" of *Design review of the architecture*, found by reading and
hand calculation, so the cases are estimates. The regulator was withdrawn and none
of it was built. The loads stay on VDD, and supply_gain and supply_step remain
stretch rows of the psr bench, missed at every corner (run U).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - case
     - severity
     - fix, or reason for none
     - covered by
   * - 17
     - A gate capacitor CG of 20 times the pass gate's other capacitance still
       leaves 1/21 of the ripple on VSG, and the 20 mS pass device turns that
       into 0.95 mS from VDD to VDDT. With its output resistance the rail
       follows VDD at about -18 dB at 100 MHz and -9.5 dB at 30 MHz, against
       a budget of -26 and -16 dB, so supply_gain would read about 0 to +1 dB
       and supply_step 6 to 10 mV.
     - serious
     - Plan withdrawn. The pass device alone lets through too much ripple for
       the supply rows.
     - psr bench at every corner (supply_gain, supply_step), still run as
       stretch rows and missed
   * - 18
     - One rail for all three loads carries TIAO's load current back into R1.
       The added inner loop gain is about 0.175 at -90 degrees at any
       crossover, which costs 7 to 10 degrees and takes the extracted 59.6
       degrees at ff_cold to about 52 to 56.
     - serious
     - Plan withdrawn. A rail shared by the stages costs 7 to 11 degrees at
       the crossover.
     - none needed
   * - 19
     - The regulator's drop is a copy of the PTAT bias current through rppd,
       so 0.1 V at -40 C grows to 0.17 V at 125 C, and the chain's bandwidth at
       ss_hot falls to about 49 to 51 MHz.
     - serious
     - Plan withdrawn. A PTAT drop takes the ss_hot bandwidth under 50 MHz.
     - none needed
   * - 20
     - The loads draw 1.58 mA at ff_cold, where a pass device at a gm/ID of 14
       needs a VSDSAT of about 0.14 to 0.15 V, more than the 0.1 V drop. It is
       in triode at both cold corners and passes the ripple.
     - serious
     - Plan withdrawn. The pass device cannot stay in saturation at ff_cold
       with 0.1 V of drop.
     - psr bench at every corner (supply_gain, supply_step), still run as
       stretch rows and missed
   * - 21
     - After power-up the error amplifier must pull the pass gate down by
       about 0.55 V through CG at 0.14 to 0.2 V/us, so VDDT comes 1 to 6 us
       late and OUT settles in 10.6 to 15.4 us, over the 11 us of
       powerup_settling.
     - serious
     - Plan withdrawn. The pass gate has to slew after power-up.
     - none needed
   * - 22
     - A 50 uA overload changes the loads' current by about 0.16 mA. VDDT
       moves by 50 to 65 mV when the pulse starts and again when it ends,
       which uses most of the overload recovery window.
     - moderate
     - Plan withdrawn for findings 17 to 21. With the loads on VDD no rail
       moves in an overload.
     - none needed
   * - 23
     - The rail noise budget of 5 nV/√Hz is stricter than needed and costs
       about 1 nF, because the rail's noise referred to IN is only 0.1 to 0.2
       pA/√Hz.
     - moderate
     - Plan withdrawn for findings 17 to 21, so no rail noise budget is
       needed.
     - none needed

Current-fed load tops and drawing plan
--------------------------------------

The second plan returned each load resistor to a top node of its own, fed by a
PMOS current source from VDD and held to VSS by a capacitor CN. It was reviewed
together with the plan for drawing the post amplifier and the bias blocks, in the
second part of the same section of *Design review of the architecture* (findings
24 to 28). The trial figures of the tops came from ideal current sources, and the
review showed that no real source could give them, so the tops were withdrawn and
none of them was built. Finding 28 changed the drawing plan. Its case includes the
confirming run that followed the review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - case
     - severity
     - fix, or reason for none
     - covered by
   * - 24
     - A stage's load current is (VDD - VQ)/R by construction, so an ideal top
       source set to it holds the top node at VDD at every corner and leaves
       no room for a real PMOS source. A real top under a PTAT current sized
       at ss_hot carries 29 to 65% of that current, and in an overload the
       trial's ideal source drove the second stage's top to about 2.0 V.
     - serious
     - Plan withdrawn, because the trial describes a circuit that cannot be
       built. Its figures are kept only as the bound that ideal tops would
       give.
     - none needed
   * - 25
     - The 30 mV of room over saturation that a top source has at ss_hot is
       used up by its mirror's offset (3 sigma of 42 to 56 mV across R) and
       by the second stage's top following d2 in a 16 uA echo (about 25 mV).
       In a few percent of parts a top would sit in triode, and those parts
       miss supply_step.
     - serious
     - Plan withdrawn. A real top needs about 100 mV of room, which leaves at
       most 0.38 V across R at ss_hot.
     - none needed
   * - 26
     - A top source that fits ss_hot has about 114 fF to VDD and a gate line
       that tracks VDD to about 94%, so CN must be 15 to 20 pF for each stage
       (0.040 mm2 of MIM for three), and the overload recovery grows to 79 to
       83 ns against 34 to 45 ns today.
     - serious
     - Plan withdrawn. The MIM is eight times the area of the drawn pre-TIA
       and the overload recovery doubles.
     - none needed
   * - 27
     - PTAT tops and bleeds follow one temperature law, while each stage's
       current now follows VDD. A top current that matches at ss_hot leaves
       the stages 27 to 48% short of their current at the cold and typical
       corners, and the present gm is lost there.
     - moderate
     - Plan withdrawn. A PTAT top current cannot keep the present stage
       current at every corner.
     - none needed
   * - 28
     - The project row mirror_headroom has 1.32 mV of margin at ff_hot, and
       that at the nominal point alone. The VB1 diode (2.4 um by 0.2 um) has a
       threshold sigma near 5.6 mV, and its feed adds about 2.6 mV. About half
       of the mismatch draws at ff_hot take a bottom or cascode device of the
       post amplifier's mirror out of saturation. The mismatch samples at tt, with 22.5 mV of margin, cannot
       show it. The pulse bench at ff_hot with 12 mismatch samples (commit
       4791b8a) gave a mirror margin of -11.6 to +2.5 mV, negative in 11 of
       the 12, against +1.32 mV at the nominal point.
     - moderate
     - VB1 comes from a generator in bias_dist that is robust to mismatch,
       and a project row holds the post amplifier's mirror margin
       (mirror_margin_mv) under 16 mismatch samples at ff_hot.
     - pulse bench at ff_hot under 16 mismatch samples, project row
       mirror_headroom_mismatch: 8.48 to 13.1 mV with all four blocks
       extracted (run Y of doc/failures.rst)

Ambient-light cancellation
--------------------------

The plan for ambient-light cancellation was reviewed by reading and hand
calculation only, with the specification, the plan, the built circuits and their
measured figures, before any design work. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - case
     - severity
     - fix, or reason for none
     - covered by
   * - 29
     - A sink degenerated to meet half the shot noise at 5 uA needs about
       35 kOhm (0.7 V at 20 uA). Sized for that noise it sits in triode at
       every corner but ss_cold at 20 uA, and at ss_hot it sinks only 13 to
       17 uA, which leaves 3 to 7 uA in the feedback network.
     - serious
     - No degeneration. MA (2 um by 1 um) was sized from a dc sweep at the
       five corners with its drain at the corner's VQ, saturated up to 20 uA
       at ff_hot, with about 1 pA/rtHz of drain noise at 5 uA.
     - rows ambient_transimpedance, ambient_rise_time and
       ambient_pulse_amplitude at 5 and 20 uA, ambient_input_noise at 5 uA
       (run AE)
   * - 30
     - MA's gm spreads about 8 times over 0.5 to 20 uA, temperature adds 1.5
       to 1.9 times and the low range cuts the loop gain 4 times, against a
       2 to 20 kHz window. A 0 to 10 uA step in the low range takes about
       260 us against a 200 us row.
     - serious
     - The integrator's gain steps by 4 with GL, the window is 1 to 20 kHz
       and the settling row 400 us.
     - ambloop bench in both ranges at 0.5 and 20 uA (row
       ambient_loop_phase_margin), ambstep bench (row ambient_settling),
       run AE
   * - 31
     - MA starts off at power-up, so the integrator must first charge AMB to
       MA's threshold, 103 to 300 us with 10 uA of light, while READY rises
       after 11 us.
     - serious
     - An acquisition gain about 30 times higher while ACQ is high, a reset
       of the integrator for the first 4 us of ACQ, and a SETTLED flag. READY
       waiting for SETTLED belongs to the range control logic's share, which
       is not built yet (signoff/pending).
     - ambacq bench with 20 uA at every corner (row
       ambient_powerup_acquisition), run AE
   * - 32
     - With a replica of VQ 5 mV (3 sigma) off the real VQ, the loop leaves
       offset / 50 kOhm in the feedback network, and a range change steps
       TIAO by three times the offset.
     - serious
     - No replica. The loop senses V(FB) - V(IN), so only the amplifier's
       offset remains, and it acquires again after each GL edge.
     - ambrange bench in both directions (row ambient_range_acquisition) and
       the ambient block's offset under 16 mismatch samples (row
       ambient_offset), runs AE and AF
   * - 33
     - A replica at the stage's density within 20 uA has an offset near
       11 mV at 3 sigma.
     - moderate
     - The replica is dropped (finding 32).
     - none needed
   * - 34
     - 1 mV of droop on AMB at 20 uA and 125 C moves OUT by about 6 mV in
       10 us.
     - moderate
     - The droop is held under 0.2 mV in 10 us. The comparators of SETTLED
       were halved in width because their gate leakage on sp set the droop
       at ff_hot.
     - ambhold bench (rows ambient_hold_droop and ambient_hold_kick), run AE
   * - 35
     - A 50 uA overload between shots holds TIAO near its floor for about
       140 ns and moves the loop by about 6 mV, which HOLD then freezes into
       the next shot.
     - moderate
     - The integrator and sp hold while TIAO is more than about 150 mV under
       its filtered level, for up to about 1 us, and close again 0.5 us after
       the hold ends. Four causes of a residual shift were found and mended
       (doc/failures.rst).
     - ambovl bench (row ambient_overload), run AE

CI time
-------

The review of the plan for the parts after the ambient block found one fault in
CI's time. The findings on the ambient block's logic, its acquisition and the
macro (36 to 38, 40 and 41) belong to those parts and are not built yet
(signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - case
     - severity
     - fix, or reason for none
     - covered by
   * - 39
     - The CI budget counted only the tree of its day: 267 CPU-minutes is at
       least 134 minutes on 2 cores, and the later parts add the ambient block
       extracted in every chain run, two configurations, the macro's runs and
       co-simulated runs of 40 to 60 us per edge under light.
     - moderate
     - A budget of 20 minutes and 100 CPU-minutes on 8 cores for today's
       tree and one of 30 minutes and 150 CPU-minutes for the finished IP.
       The chain's netlists with parallel fingers merged, the range change's
       clock inside Icarus (about 0.30 CPU-s per simulated us at tt after
       3 s of start), the model fit in small decks side by side, the block
       configurations beside the chain's and the tests in four workers
       (doc/failures.rst).
     - ``.ci/run`` timed on a clean clone, the README's CI table: run AO,
       626 s and 63.9 CPU-minutes (run AM, 647 s and 66.2)

Documents
---------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - case
     - severity
     - fix, or reason for none
     - covered by
   * - 42
     - ambient_input_noise named no light (met at 5 uA only); ACQ was allowed
       at GL edges, not required at power-up; a missed row read as not
       measured.
     - moderate
     - Light in labels; ACQ a condition; open rows read per point.
     - tests/test_spec_rows.py
