Crossings
=========

The locked corners hold process, supply and passives together (ss with 1.08 V and
wcs passives, ff with 1.32 V and bcs passives). The specification also asks for
the crossings, where one of them moves against the others. Each crossing below is
a corner of signoff/crossings/crossings.toml, which includes the chain's own
configuration and adds seven corners. They run outside CI with `make crossings`
(the loop, postloop and startup benches, the shortest of each block, and the ac and
pulse benches of the chain).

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

Run I is `make crossings` on commit ac59672, with the extracted pre-TIA and the
schematic post amplifier and bias blocks.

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
     - 203.5
     - 58.8
     - 160.6
     - 69.5
     - 1.17
     - 208.2
     - 36.3
   * - ss_hv_hot
     - 107.6
     - 89.5
     - 76.0
     - 79.7
     - 69.1
     - 1.77
     - 211.9
     - 17.0
   * - ff_lv_hot
     - 88.0
     - 87.2
     - 80.1
     - 65.0
     - 62.1
     - 1.47
     - 172.3
     - -1.5
   * - ss_bcs_cold
     - 87.3
     - 172.0
     - 69.3
     - 121.4
     - 62.6
     - 0.18
     - 171.7
     - 44.2
   * - ss_bcs_hot
     - 88.1
     - 78.1
     - 81.1
     - 57.9
     - 62.6
     - 1.78
     - 173.7
     - 25.2
   * - ff_wcs_cold
     - 105.8
     - 246.1
     - 56.6
     - 172.5
     - 69.1
     - 0.84
     - 208.6
     - 19.8
   * - ff_wcs_hot
     - 107.5
     - 92.4
     - 75.7
     - 81.8
     - 69.4
     - 1.53
     - 209.6
     - -15.6

Every locked row that these benches carry is met at every crossing (run I): the
transimpedance, bandwidth, rise time, both margins, start-up and droop. The
start-up figure is the worse of the 0.1 µs and 20 µs ramps. The 20 µs ramp reads
0 at every crossing, because IB is already within 2% of its final value when the
supply reaches 95%. The pulse amplitude row is judged at tt only, and the figures
above are for reading.

The project row mirror_headroom is missed at two crossings, ff with wcs passives
at 125 °C (-15.6 mV) and ff at 1.08 V and 125 °C (-1.5 mV). The case is listed in
signoff/pending and doc/failures.rst, with the attempts to mend it. `make crossings`
exits with an error while it stands.

The pre-TIA margin is lowest with ff transistors and wcs passives at -40 °C, 56.6°
extracted. The wcs resistors raise the loop gain of the three stages while the ff
transistors keep their inner poles, so this crossing sits 3° under the ff_cold
corner (59.7°, run H of the README). It is above the 55° limit but under the 60°
aim of the schematic sizing. The same crossing gave 60.2° on the schematic before
the layout (run D, commit 1e944e7).

The lowest chain bandwidth of the crossings is 78.1 MHz at ss_bcs_hot, above the
65.1 MHz of the ss_hot corner (run H), so the locked corner stays the worst.
