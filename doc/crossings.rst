Crossings
=========

The locked corners hold process, supply and passives together (ss with 1.08 V and
wcs passives, ff with 1.32 V and bcs passives). The specification also asks for
the crossings, where one of them moves against the others. Each crossing below is
a corner of signoff/crossings/crossings.toml, which includes the chain's own
configuration and adds seven corners. They run outside CI with `make crossings`
(the loop, postloop and startup benches, the shortest of each block, and the ac and
pulse benches of the chain, then the loop and ac benches again in the low range).

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 10 12

   * - crossing
     - transistors
     - supply (V)
     - temperature (°C)
     - passives
   * - ss_hv_cold
     - ss
     - 1.32
     - -40
     - wcs
   * - ss_hv_hot
     - ss
     - 1.32
     - 125
     - wcs
   * - ff_lv_hot
     - ff
     - 1.08
     - 125
     - bcs
   * - ss_bcs_cold
     - ss
     - 1.08
     - -40
     - bcs
   * - ss_bcs_hot
     - ss
     - 1.08
     - 125
     - bcs
   * - ff_wcs_cold
     - ff
     - 1.32
     - -40
     - wcs
   * - ff_wcs_hot
     - ff
     - 1.32
     - 125
     - wcs

Results
-------

Run T is `make crossings` on commit b59b357, with the extracted pre-TIA and the
schematic post amplifier, bias blocks and range select buffer.

.. list-table::
   :header-rows: 1
   :widths: 14 9 10 10 10 10 9 10 10

   * - crossing
     - Zt (kOhm)
     - bandwidth (MHz)
     - pre-TIA margin (°)
     - pre-TIA crossover (MHz)
     - post-amplifier margin (°)
     - start-up (µs)
     - pulse amplitude (mV)
     - mirror margin (mV)
   * - ss_hv_cold
     - 105.7
     - 188.9
     - 58.5
     - 160.2
     - 69.6
     - 1.17
     - 208.2
     - 36.4
   * - ss_hv_hot
     - 107.6
     - 88.4
     - 75.7
     - 79.5
     - 69.2
     - 1.77
     - 211.9
     - 17.1
   * - ff_lv_hot
     - 88.0
     - 86.5
     - 79.9
     - 64.8
     - 62.3
     - 1.47
     - 172.3
     - -1.4
   * - ss_bcs_cold
     - 87.3
     - 168.3
     - 69.0
     - 120.9
     - 62.7
     - 0.18
     - 171.7
     - 44.2
   * - ss_bcs_hot
     - 88.1
     - 77.7
     - 80.8
     - 57.7
     - 62.8
     - 1.78
     - 173.7
     - 25.2
   * - ff_wcs_cold
     - 105.8
     - 223.1
     - 56.4
     - 172.2
     - 69.3
     - 0.84
     - 208.6
     - 19.9
   * - ff_wcs_hot
     - 107.4
     - 91.0
     - 75.6
     - 81.6
     - 69.6
     - 1.53
     - 209.5
     - -15.5

The low range (the ac and loop benches with low_range = 1, same run):

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 14

   * - crossing
     - Zt (kOhm)
     - bandwidth (MHz)
     - pre-TIA margin (°)
     - pre-TIA crossover (MHz)
   * - ss_hv_cold
     - 27.2
     - 188.8
     - 64.0
     - 163.4
   * - ss_hv_hot
     - 27.3
     - 96.7
     - 78.6
     - 83.2
   * - ff_lv_hot
     - 22.0
     - 95.4
     - 83.9
     - 68.0
   * - ss_bcs_cold
     - 22.6
     - 168.8
     - 73.9
     - 122.9
   * - ss_bcs_hot
     - 21.9
     - 82.7
     - 85.8
     - 58.4
   * - ff_wcs_cold
     - 27.2
     - 236.7
     - 60.9
     - 180.2
   * - ff_wcs_hot
     - 27.3
     - 103.7
     - 77.5
     - 88.5

Every locked row that these benches carry is met at every crossing in both ranges
(run T): the transimpedance, bandwidth, rise time, both margins, start-up and
droop, and the low range's transimpedance, bandwidth and margin. The start-up
figure is the worse of the 0.1 µs and 20 µs ramps. The 20 µs ramp reads 0 at
every crossing, because IB is already within 2% of its final value when the supply
reaches 95%. The pulse amplitude row is judged at tt only, and the figures above
are for reading.

The project row mirror_headroom is missed at two crossings, ff with wcs passives
at 125 °C (-15.5 mV) and ff at 1.08 V and 125 °C (-1.4 mV). The case is listed in
signoff/pending and doc/failures.rst, with the attempts to mend it. `make crossings`
exits with an error while it stands. The low range's run forces low_range = 1 on
every row, so it also reports the high range's transimpedance row as missed at
about 22 to 27 kOhm. That report is expected and is not a miss of the design, so
the Makefile does not read that run's exit status, and only the rows named
low_range_* are read from it.

The pre-TIA margin is lowest with ff transistors and wcs passives at -40 °C, 56.4°
in the high range and 60.9° in the low range, extracted. The wcs resistors raise
the loop gain of the three stages while the ff transistors keep their inner poles,
so this crossing sits about 3° under the ff_cold corner (59.6° and 63.9°, run R of
the README). It is above the 55° limit but under the 60° aim of the schematic
sizing. Before the low range was added the same crossing gave 56.6° (run I,
commit ac59672).

The lowest chain bandwidth of the crossings is 77.7 MHz in the high range and
82.7 MHz in the low range, both at ss_bcs_hot, above the 64.7 and 69.9 MHz of the
ss_hot corner (run R), so the locked corner stays the worst. The low range's
transimpedance spans 21.9 to 27.3 kOhm over the crossings, inside its 20 to
31.25 kOhm.
