Crossings
=========

The locked corners hold process, supply and passives together (ss with 1.08 V and
wcs passives, ff with 1.32 V and bcs passives). The specification also asks for
the crossings, where one of them moves against the others. Each crossing below is
a corner of signoff/crossings/crossings.toml, which includes the chain's own
configuration and adds seven corners. They run outside CI with `make crossings`
(the loop, postloop and startup benches, the shortest of each block, and the ac,
pulse and compression benches of the chain). Every low-range row carries
low_range = 1 in its own condition, so the ac and loop benches run in both ranges
in the same run, and `make crossings` fails on any missed row.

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

Run AA is `make crossings` on commit 6673248, with all four blocks (pre-TIA, post
amplifier, bias reference and distribution) drawn and extracted, and the range
select buffer as its schematic.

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
     - 205.0
     - 58.2
     - 160.1
     - 68.1
     - 1.23
     - 208.2
     - 35.5
   * - ss_hv_hot
     - 107.6
     - 88.5
     - 75.7
     - 79.3
     - 70.3
     - 1.74
     - 211.9
     - 26.4
   * - ff_lv_hot
     - 87.9
     - 86.7
     - 79.9
     - 64.7
     - 63.9
     - 1.54
     - 171.5
     - 8.3
   * - ss_bcs_cold
     - 87.2
     - 174.6
     - 69.0
     - 120.7
     - 61.0
     - 0.44
     - 171.7
     - 43.6
   * - ss_bcs_hot
     - 88.1
     - 78.1
     - 80.9
     - 57.6
     - 63.6
     - 1.90
     - 173.8
     - 35.0
   * - ff_wcs_cold
     - 105.7
     - 239.1
     - 56.1
     - 172.1
     - 68.3
     - 1.04
     - 208.2
     - 21.0
   * - ff_wcs_hot
     - 107.3
     - 90.7
     - 75.6
     - 81.3
     - 71.0
     - 1.62
     - 207.7
     - -2.8

The low range (the ac and loop benches with low_range = 1, and the compression
bench with its 8 uA and 16 uA pulses, same run):

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 12 12 12 12

   * - crossing
     - Zt (kOhm)
     - bandwidth (MHz)
     - pre-TIA margin (°)
     - pre-TIA crossover (MHz)
     - compression (dB)
     - clamp share (%)
   * - ss_hv_cold
     - 27.2
     - 201.7
     - 63.8
     - 163.2
     - -0.01
     - 0.73
   * - ss_hv_hot
     - 27.3
     - 96.8
     - 78.6
     - 82.9
     - -0.49
     - 0.66
   * - ff_lv_hot
     - 22.0
     - 95.5
     - 83.8
     - 67.9
     - -1.32
     - 1.05
   * - ss_bcs_cold
     - 22.6
     - 174.8
     - 73.9
     - 122.6
     - -0.01
     - 0.57
   * - ss_bcs_hot
     - 21.9
     - 83.1
     - 85.9
     - 58.4
     - -0.14
     - 0.48
   * - ff_wcs_cold
     - 27.2
     - 256.4
     - 60.7
     - 180.0
     - -0.86
     - 0.73
   * - ff_wcs_hot
     - 27.2
     - 103.1
     - 77.5
     - 88.2
     - -2.71
     - 2.72

Every locked row that these benches carry is met at every crossing in both ranges
(run AA): the transimpedance, bandwidth, rise time, both margins, start-up and
droop, and the low range's transimpedance, bandwidth and margin. The start-up
figure is the worse of the 0.1 µs and 20 µs ramps. The 20 µs ramp reads 0 at
every crossing, because IB is already within 2% of its final value when the supply
reaches 95%. The pulse amplitude row is judged at tt only, and the figures above
are for reading.

Three project rows are missed at the hot ff crossings, and `make crossings` exits
with an error while they stand. Each is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 24 16 30 30

   * - project row
     - limit
     - ff_wcs_hot (ff, 1.32 V, 125 °C, wcs passives)
     - ff_lv_hot (ff, 1.08 V, 125 °C, bcs passives)
   * - mirror_headroom
     - at least 0 mV
     - -2.8 mV, missed
     - 8.3 mV
   * - low_range_compression
     - -1 to 1 dB
     - -2.71 dB, missed
     - -1.32 dB, missed
   * - clamp_share
     - at most 1%
     - 2.72%, missed
     - 1.05%, missed

At both crossings OUT rests lowest (0.32 V), and the wcs passives raise the
low range's gain to 27 kOhm at ff_wcs_hot, so a 16 uA pulse asks for about 0.43 V
under rest. OUT meets its floor, the pulse compresses, and the clamp takes more of
it. The mirror margin at ff_wcs_hot was -15.5 mV before VB1 came
from its copy of the cascode (run T, commit b59b357).

The pre-TIA margin is lowest with ff transistors and wcs passives at -40 °C, 56.1°
in the high range and 60.7° in the low range. The wcs resistors raise the loop gain
of the three stages while the ff transistors keep their inner poles, so this
crossing sits about 3° under the ff_cold corner (59.3° and 63.8°, run Y of the
README). It is above the 55° limit but under the 60° aim of the schematic sizing.

The lowest chain bandwidth of the crossings is 78.1 MHz in the high range and
83.1 MHz in the low range, both at ss_bcs_hot, above the 64.9 and 70.1 MHz of the
ss_hot corner (run Y), so the locked corner stays the worst. The low range's
transimpedance spans 21.9 to 27.3 kOhm over the crossings, inside its 20 to
31.25 kOhm.
