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
     - model bench (model_bandwidth), not built yet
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
       chain at ss_hot (run A of the README). A regulated stage supply was not
       needed.
     - loop bench at ff_cold (pretia_phase_margin, and the project row
       pretia_crossover, at most 200 MHz there) and ac bench at ss_hot
       (bandwidth)
