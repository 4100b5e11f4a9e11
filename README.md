# doctia

doctia is the photodiode receiver front end of an automotive lidar chip on IHP
SG13G2. It turns the current of a 2 pF integrated photodiode into a voltage pulse
for a comparator, with 100 kOhm of transimpedance and at least 50 MHz of bandwidth,
from a 1.08 to 1.32 V supply over -40 to 125 °C. A split-feedback pre-TIA gives half
of the gain over a wide band. Its feedback resistor is RF2 in series with RF3, with
CF1 across RF3 only, so a fast path through RF2 stays open and a weak echo rises
quickly. RF1 around the third stage pushes the inner poles out, and a small PMOS
bleed source into each stage, biased from the PTAT reference, holds the loop gain
up at 125 °C. An AC-coupled
non-inverting post amplifier doubles the gain and drives the load. The chain uses
sg13_lv MOS, rppd resistors and cap_cmim capacitors only.

```
  VPD                 +-------------- pretia --------------+        +------ postamp ------+
   |                  |                                     |        |  PMOS pair, LV      |
  photodiode  --IN--> | CS1 -> CS2 (RS2) -> CS3 (RF1) ------+-TIAO-> |  cascode mirror,    |--OUT--> comparator
  (I, 2 pF,           | FB -- RF3 || CF1 -- RF2 -- IN       |        |  CS stage, follower |         (100 fF)
   100 MOhm)          | NMOS clamp IN -> FB                 |        |  R8 || CF2 from FB  |
                      +-------------------------------------+        |  R7 || C7, CBP      |
                                                                     +---------------------+
  bias_ref (constant-gm beta multiplier, start-up) --IB--> bias_dist --VB0, VB1, VB2--> postamp
                                                                            --VB3--> pretia bleeds

  doctia joins FB to TIAO in the pre-TIA and FB to OUT in the post amplifier.
```

## Results

Run L is `signoff run signoff/doctia.toml` on commit f09c2c4, verdict SIGNOFF
PASS. Every chain bench of run L simulates the pre-TIA as drawn and extracted
(build/gds/pretia.gds through Magic), and the post amplifier and the bias blocks as
schematics with estimated wire loads. The model row compares the behavioural model,
fitted from block runs with the same netlists, with the chain. Run N is `signoff
run signoff/pretia.toml` on the same commit, the drawn pre-TIA alone, verdict
SIGNOFF PASS. The circuits are those of run H (commit ac59672), and every row that
both runs hold gives the same figures to the digits shown. Corners are tt (1.20 V, 27 °C), ss_cold and ss_hot (ss, 1.08 V, -40 and
125 °C, passives wcs) and ff_cold and ff_hot (ff, 1.32 V, -40 and 125 °C, passives
bcs).

| row | limit | netlist | tt | worst corner | worst |
|---|---|---|---|---|---|
| transimpedance | 80 to 125 kOhm | chain, pre-TIA extracted | 97.0 | ff_cold | 87.3 |
| bandwidth | at least 50 MHz | chain, pre-TIA extracted | 139.0 | ss_hot | 65.1 |
| rise_time | at most 9 ns | chain, pre-TIA extracted | 3.83 | ss_hot | 6.13 |
| pretia_phase_margin | at least 55° | chain, pre-TIA extracted | 70.6 | ff_cold | 59.7 |
| pretia_phase_margin (pre-TIA alone, run N) | at least 55° | pre-TIA extracted | 71.9 | ff_cold | 63.1 |
| bias_startup | at most 5 µs | chain, pre-TIA extracted | 1.27 | ss_hot | 1.94 |
| input_noise (tt only) | at most 3 pA/√Hz | chain, pre-TIA extracted | 0.898 | | |
| power (tt only) | at most 6.5 mW | chain, pre-TIA extracted | 3.22 | | |
| model_bandwidth | at most 10% | model against chain, pre-TIA extracted | 0.83 | ff_hot | 5.08 |
| pulse_amplitude (tt, 16 mismatch samples) | 160 to 250 mV | chain, pre-TIA extracted | 191.1 | sample 14 | 190.0 |
| pulse_droop | at most 7% | chain, pre-TIA extracted | 0.78 | ff_hot | 1.78 |
| postamp_phase_margin | at least 55° | chain, pre-TIA extracted | 65.8 | ff_cold | 60.8 |
| overload_recovery (stretch) | at most 30 ns | chain, pre-TIA extracted | 37.5 | ss_cold | 45, missed |
| split_feedback_rise_gain (stretch) | at least 30% | chain, pre-TIA extracted | 45.4 | ff_cold | 34.2 |
| low_corner (project row) | at most 100 kHz | chain, pre-TIA extracted | 70.1 | ff_cold | 88.2 |
| pretia_crossover (project row, ff_cold only) | at most 200 MHz | chain, pre-TIA extracted | | ff_cold | 184 |
| mirror_headroom (project row) | at least 0 mV | chain, pre-TIA extracted | 22.5 | ff_hot | 1.24 |
| output_offset (project stretch row, tt, 16 samples) | -15 to 15 mV | chain, pre-TIA extracted | -0.52 | sample 15 | 6.77 |
| split_feedback_pole (project row) | 150 to 400 MHz | fitted from the block runs | 228 | ss_hot | 176 |
| supply_gain (project stretch row) | at most 0 dB | chain, pre-TIA extracted | 17.4 | ss_cold | 17.8, missed |
| supply_step (project stretch row) | at most 5 mV | chain, pre-TIA extracted | 65.9 | ff_cold | 76.6, missed |

The sign-off tool's table and values.csv label the chain's rows "on the
schematic", although the pre-TIA in each chain bench is the extracted one (the run
folders' cells.spice hold Magic's netlist), so the netlist column above is the one
to read. This is listed in signoff/pending. In the compare bench (split_feedback_rise_gain) the
split pre-TIA is the extracted one, while the conventional variant is generated
from the pre-TIA schematic and carries no wiring. That favours the conventional
variant, so the rise gain is if anything understated.

Over the 16 mismatch samples at tt, the output offset (OUT at rest minus TIAO at
rest) spans -4.71 to 6.77 mV, with a mean of 0.57 mV and a sigma of 3.17 mV (run
L). A comparator threshold on OUT must sit clear of that spread.

The pulse bench gives the headroom of the chain at rest (VQ, the pair's tail and
the second stage's load), the lowest OUT during a 2 µA pulse and the least VDS
minus VDSAT of the post amplifier's cascode mirror (run L).

| corner | VQ (V) | tail VSD (V) | load VSD (V) | lowest OUT (V) | mirror margin (mV) |
|---|---|---|---|---|---|
| tt | 0.405 | 0.360 | 0.420 | 0.211 | 22.5 |
| ss_cold | 0.464 | 0.134 | 0.190 | 0.254 | 37.1 |
| ss_hot | 0.389 | 0.256 | 0.294 | 0.177 | 18.5 |
| ff_cold | 0.400 | 0.506 | 0.568 | 0.223 | 25.4 |
| ff_hot | 0.338 | 0.611 | 0.644 | 0.162 | 1.24 |

The crossings of process, supply and passives (doc/crossings.rst, run I) meet
every locked row. The mirror margin is negative at two hot ff crossings, which is
listed in signoff/pending. The overload recovery misses its stretch limit at every
corner but ff_hot, and the supply rows supply_gain and supply_step miss at every
corner. doc/failures.rst gives the causes. Items that are not met are listed in
signoff/pending, which `make check` prints.

### Runs

| run | command | commit | netlists |
|---|---|---|---|
| A | `signoff run signoff/doctia.toml` | a38e252 | schematics, first cut |
| C | `signoff run signoff/doctia.toml` | 1e944e7 | schematics, bleed sources |
| D | `signoff sim signoff/crossings/crossings.toml loop postloop startup ac` at the seven crossings | 1e944e7 | schematics |
| E | `signoff run signoff/doctia.toml` | 556074f | pre-TIA extracted |
| G | `make crossings` (without pulse) | 556074f | pre-TIA extracted |
| H | `signoff run signoff/doctia.toml` | ac59672 | pre-TIA extracted |
| I | `make crossings` | ac59672 | pre-TIA extracted |
| K | `signoff run signoff/pretia.toml` | ac59672 | pre-TIA extracted |
| L | `signoff run signoff/doctia.toml` | f09c2c4 | pre-TIA extracted |
| M | `make records` | f09c2c4 | model fitted at tt, ss_hot and ff_cold, chain checks with the pre-TIA extracted |
| N | `signoff run signoff/pretia.toml` | f09c2c4 | pre-TIA extracted |
| P | `signoff sim signoff/doctia.toml pmos_fingers` at the five corners | 1e944e7 | kit devices only |

The whole of CI (`.ci/run` on a clean clone of commit a70b9b6 with an empty HOME)
took 169 s of wall time and 710 s of CPU on an 8-core machine. Spread over two
cores that CPU time would be about 6 minutes, an estimate that was not timed.

## Layout

The pre-TIA is drawn by layout/pretia.py, which places the kit's PCells (nmos,
pmos, rppd, cmim, ptap1, ntap1) one at a time and wires them (`make layout` writes
build/gds/pretia.gds). It is 80.85 um by 52.04 um (4207 um²) and passes the kit's
DRC deck and LVS against circuits/pretia.spice (run N). The extraction adds
217.5 fF of wiring in all. doc/pretia_layout.png is drawn from the GDS by
layout/plot.py (`make doc/pretia_layout.png`).

![pre-TIA layout](doc/pretia_layout.png)

The three stages are identical cells side by side in one orientation, each with
its NMOS below and its bleed PMOS above in a shared n-well. The loads and the two
local feedback resistors form one array (dummy, R1, RS2, R2, RF1, R3, dummy) above
the stages. RF2 and RF3 are five identical 0.5 um units in a column with a dummy at
each end, left of the first stage, with CF1 beside them. IN runs about 7 um from
RF2 to the first gate, with the clamp on it, and TIAO leaves at the far right. FB
returns around the column and under the ground rail, which lies between it and IN.

| net | extracted wiring (fF) | schematic estimate before drawing (fF) |
|---|---|---|
| IN | 10.6 | 10 |
| d1 | 23.1 | 10 |
| d2 | 26.0 | 10 |
| TIAO | 16.9 | 15 |
| mid | 3.1 | 5 |
| FB | 8.5 | none |
| VB | 34.7 | none |

The per-net figures add each net's capacitance to every other net, read from
build/extracted/pretia.spice (`signoff extract signoff/pretia.toml pretia` on
commit ac59672). Of VB's 34.7 fF, 27.9 fF is to VDD.

## Setup

doctia needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3
with numpy, pytest and the plotting packages of doc/requirements-plots.txt
(matplotlib, Pillow), Icarus Verilog and Verilator, GNU make, and the project's
sign-off tool `signoff`. signoff
is required. It runs every bench at every corner and judges each figure against the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

The layout needs KLayout (with the kit's PCells under
`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`), Magic and Netgen.

```
make sim CORNER=tt TEMP=27     # ac and pulse benches of the whole chain at one corner
make check                     # the test command: own tests, signoff run, pending list
```

| target | does |
|---|---|
| `make sim CORNER=... TEMP=...` | ac and pulse benches of the chain. CORNER is tt, ss or ff (also typical, slow and fast), each at its own supply (1.20, 1.08 or 1.32 V), TEMP in °C |
| `make noise` | the noise bench at tt |
| `make layout` | build/gds/pretia.gds from layout/pretia.py |
| `make drc`, `make lvs` | the kit's DRC deck, and LVS against circuits/pretia.spice, through signoff |
| `make pex` | extracts the pre-TIA and reruns the ac, pulse, loop and postloop benches of the chain on it at the five corners |
| `make crossings` | the crossings of doc/crossings.rst, outside CI |
| `make model CORNER=...` | refits the behavioural model at one corner and writes its parameters to build/model/CORNER.svh |
| `make records` | `make linearity` and `make walk`: the model's long records at tt, ss_hot and ff_cold, outside CI, in build/records |
| `make datasheet RUN=... RECORDS_RUN=...` | doc/datasheet.rst and doc/plots/*.png from the last `signoff run` of signoff/doctia.toml and the last records, naming both runs |
| `make check` | the own tests, `signoff run` of signoff/doctia.toml and signoff/pretia.toml, and the pending list |

Every chain bench simulates the extracted pre-TIA once the GDS exists, so `make
sim` and `make noise` build the layout first. CI runs `.ci/run`, which installs
what it uses and calls `make check`.

## Blocks

| block | file | ports |
|---|---|---|
| pre-TIA | circuits/pretia.spice, layout/pretia.py | IN TIAO FB VB VDD VSS |
| post amplifier | circuits/postamp.spice | INP OUT FB VB0 VB1 VB2 VDD VSS |
| bias reference | circuits/bias_ref.spice | IB VDD VSS |
| bias distribution | circuits/bias_dist.spice | IB VB0 VB1 VB2 VB3 VDD VSS |
| top | circuits/doctia.spice | IN OUT VDD VSS |

FB is brought out of each amplifier so that the loop benches can open the loop
where the specification places it. In doctia FB is joined to TIAO and to OUT. VB3,
the gate line of the pre-TIA's bleed sources, is a fourth line of the bias
distribution beside VB0 to VB2. It is made by its own PMOS diode and held to VDD by
600 fF.

## Benches

Every bench is a plain ngspice deck in benches/ that the sign-off tool runs at each
corner. The photodiode is a current source from VPD (tied to VDD) into IN with
2 pF and 100 MOhm across it, OUT drives 100 fF, and pulses have 4 ns edges.
benches/measure.py turns the written waveforms into figures, and tests/ holds its
tests.

| bench | figures |
|---|---|
| ac | zt_kohm at 3 MHz, bw_mhz, f_low_khz |
| pulse | amplitude_mv, rise_ns, droop_pct, vq_v, tail_vsd_v, load_vsd_v, out_min_v, offset_mv, mirror_margin_mv |
| loop | pm_deg, ugf_mhz, a0_db of the pre-TIA, by double injection between TIAO and FB |
| postloop | pm_deg, ugf_mhz, a0_db of the post amplifier, by double injection between OUT and FB |
| startup | settle_us, worst of 0.1 µs and 20 µs supply ramps from 0 V, against a forced operating point |
| noise | in_parthz from .noise, and rppd_thermal_ratio, the noise of a lone rppd over 4kT/R |
| idle | power_mw over 8 to 10 µs after a supply ramp |
| overload | recovery_ns from an in-deck bisection of at most 6 runs, in_peak_v |
| compare | rise_gain_pct against benches/pretia_conventional.spice, generated by tools/conventional.sh |
| pretia_loop | pm_deg, ugf_mhz, a0_db of the pre-TIA alone (signoff/pretia.toml), with 190 fF on TIAO |
| postamp_cin | cin_ff, the post amplifier's input capacitance at 100 MHz (188.6 fF at tt, `signoff sim` on commit ac59672), the load of pretia_loop |
| pmos_fingers | VSG of sg13_lv_pmos diodes of equal current density and different finger widths |
| psr | peak_gain_db (VDD to OUT over 1 to 100 MHz) and peak_freq_mhz, cathode_gain_db (photodiode cathode to OUT), step_excursion_mv (OUT after a 10 mV, 1 ns VDD step), the cathode on a quiet source of its own |
| model | the behavioural model's fitted parameters, bw_model_mhz, bw_transistor_mhz and bw_error_pct (command model/fit.py with benches/model_blocks.sp) |
| linearity, walk | the model's records with their transistor checks (command model/records.py with benches/record_pulse.sp), outside CI |

The figures of idle, overload and compare that the decks compute themselves (an
average, the probe amplitude and the margin match of the bisections) have no tests
of their own. Only benches/measure.py is tested.

In the pulse bench, offset_mv is OUT minus TIAO at rest, and mirror_margin_mv is
the least VDS minus VDSAT of the post amplifier's cascode mirror (xm4 to xm7), from
the rest window before the pulse to the end of the record. The deck reads VDS and
VDSAT from the kit's PSP instances, so it needs the schematic device names.

When overload prints recovered_in_range = 0, the probe had not recovered at the
largest gap of 120 ns, and recovery_ns is a lower bound.

The pretia_loop bench takes its bleed gate from the chain's bias blocks, which it
simulates as schematics from its own include (the tool notes them as kit devices in
no layout). postamp_cin and pmos_fingers gate no row and run only by hand, and
linearity and walk run from `make records`.

## Behavioural model

model/doctia_model.sv is a real-number SystemVerilog model of the chain, stepped at
a fixed 20 ps. The pre-TIA is its midband transimpedance times a pole pair, an inner
real pole and the lag of the split feedback (a pole at RF3 CF1 and a zero at
(RF2 parallel RF3) CF1). The post amplifier is its DC gain times the shelf of R7,
R8 and CBP, a real pole and a pole pair. TIAO and OUT clip at the levels that the
block runs show, and a seeded white current sized from .noise can be added at IN.

The model bench runs model/fit.py, which simulates benches/model_blocks.sp at the
corner it is given with the kit's models and the cells of the run (the pre-TIA
extracted). The deck holds, each with its own bias, a pre-TIA loaded by a post
amplifier, a second pre-TIA with IN held and FB driven (its feedback network alone),
a post amplifier driven from a source at TIAO's rest level, and the whole chain.
The fit takes the feedback lag from the network, divides it out of the pre-TIA's
transimpedance and fits the rest by Sanathanan-Koerner iterations, takes the shelf
from the post amplifier under 1 MHz and its poles up to 300 MHz or more, the TIAO
floor and OUT ceiling from static sweeps, the OUT floor from a 0.4 V input step,
and the noise from .noise over 1 to 50 MHz. It then compiles the model with these
parameters in Icarus, sweeps it with sines, and prints bw_error_pct against the
chain's bandwidth from the same deck. It fails on a pole in the right half plane or
one too fast for the step. The row split_feedback_pole holds the fitted RF3 CF1
pole between 150 and 400 MHz, and the planted fault tests/faults/cf1_large.patch
(CF1 drawn 10 um square) moves it under that.

model/records.py carries the records that CI does not run. linearity reads the
model's transimpedance for 0.1 to 8 uA pulses (reported to 4 uA) and its 1 dB
compression point, and walk the time at which OUT crosses 10 mV under its baseline
for pulses of 0.2 to 50 uA. Each record reruns the fit, then checks the model
against three pulses of the chain (1, 4 and 6 uA; 0.2, 2 and 50 uA). The records
run with the noise source off, so they give the mean response. The results are in
doc/datasheet.rst (run M): the checks agree within 1.8% in transimpedance and
38 ps in crossing time.

tests/test_model.py checks the fits on responses of known poles, the reading of
every file, and the model itself in Icarus: the bandwidth and gain of a
Butterworth setting, the lift of the lag, a pulse's amplitude, the clipping levels
and the noise density. It also lints the model in Verilator.

## Documents

doc/datasheet.rst is the IP's datasheet, built by `make datasheet` (doc/datasheet.py
and doc/plots.py) from a named signoff run and records run.

doc/design_review.rst holds the design review tables, doc/failures.rst the design
failures met so far with their causes and fixes, and doc/crossings.rst the runs at
the crossings of process, supply and passives.
