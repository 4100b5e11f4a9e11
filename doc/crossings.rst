Crossings
=========

The locked corners hold process, supply and passives together (ss with 1.08 V and
wcs passives, ff with 1.32 V and bcs passives). The specification also asks for
the crossings, where one of them moves against the others. Each crossing below is
a corner of signoff/crossings/crossings.toml, which includes the chain's own
configuration and adds seven corners. They run outside CI with `make crossings`
(the loop, postloop, startup and ac benches, one for each block and one for the
chain).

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

Run G is `make crossings` on commit 556074f, with the extracted pre-TIA. Run D is
the same benches on the schematic of commit 1e944e7, before RF2 and RF3 became
0.5 um units and before the layout, kept for comparison.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12

   * - crossing
     - Zt (kOhm)
     - bandwidth (MHz)
     - pre-TIA margin (°)
     - pre-TIA crossover (MHz)
     - post-amplifier margin (°)
     - start-up (µs)
   * - ss_hv_cold
     - 105.7
     - 171.5
     - 59.1
     - 160.1
     - 74.1
     - 1.17
   * - ss_hv_hot
     - 107.7
     - 86.7
     - 76.0
     - 79.7
     - 73.2
     - 1.77
   * - ff_lv_hot
     - 88.2
     - 85.9
     - 80.1
     - 65.0
     - 65.9
     - 1.47
   * - ss_bcs_cold
     - 87.3
     - 159.2
     - 69.4
     - 121.1
     - 66.9
     - 0.18
   * - ss_bcs_hot
     - 88.2
     - 76.9
     - 81.1
     - 57.9
     - 66.4
     - 1.78
   * - ff_wcs_cold
     - 105.8
     - 202.0
     - 56.9
     - 171.9
     - 73.8
     - 0.84
   * - ff_wcs_hot
     - 107.6
     - 89.7
     - 75.7
     - 81.7
     - 73.3
     - 1.53

Every locked row that these benches carry is met at every crossing (run G). The
start-up figure is the worse of the 0.1 µs and 20 µs ramps. The 20 µs ramp reads
0 at every crossing, because IB is already within 2% of its final value when the
supply reaches 95%.

The pre-TIA margin is lowest with ff transistors and wcs passives at -40 °C:
56.9° extracted (run G) against 60.2° on the schematic (run D). The wcs resistors
raise the loop gain of the three stages while the ff transistors keep their inner
poles, so this crossing sits 3° under the ff_cold corner (59.9°, run E). It is
above the 55° limit but under the 60° aim of the schematic sizing, and stays
recorded here with doc/failures.rst.

The lowest chain bandwidth of the crossings is 76.9 MHz at ss_bcs_hot, above the
63.9 MHz of the ss_hot corner (run E), so the locked corner stays the worst.
