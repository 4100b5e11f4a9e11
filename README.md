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

The pin GL selects the gain range. With GL low the chain has 100 kOhm (high
range). With GL high it has 25 kOhm (low range), for echoes of up to 16 uA from
near targets. In the low range RL is switched across the feedback network, and
RS2L and RF1L across RS2 and RF1 cut the loop gain by about as much as the
feedback factor rises, so the loop crosses over where it does in the high range.
Each switch is an NMOS driven from GL through an inverter pair inside the
pre-TIA, and none carries dc. The range control logic gain_ctrl sets GL from a
range request, only between shots, and raises READY once OUT has settled in the
new range.

Steady light (sunlight behind the filter) adds a dc photocurrent under every
echo, and the DC-coupled pre-TIA would pass it on as a drop of TIAO by 50 kOhm per
uA. The ambient block cancels up to 20 uA. It senses the dc voltage across the
whole feedback network, V(FB) - V(IN), which is the steady current times the
feedback resistance in either range, and a Miller integrator on CI (10 pF) drives
AMB, the gate of the sink MA from IN to VSS in the pre-TIA, until that voltage is
gone. No replica of VQ is needed, so only the amplifier's offset remains. The
loop crosses over at 1 to 20 kHz, far under the post amplifier's low corner, so
an echo passes untouched. The integrator's gain steps by 4 with GL, follows ACQ
at about 30 times while a fixed acquisition time runs after power-up, and holds
while HOLD is high (during a shot) or for up to about 1 us while TIAO is more
than about 150 mV under its rest level (an overload). For the first 4 us of ACQ
a reset starts the integrator from the dark state. With ACQ low at power-up, OUT
fails powerup_settling. Raising ACQ at a GL edge restarts the integrator from the
dark state, so under steady light OUT then misses range_change_settling. SETTLED
is high while the sensed voltage is within about 8 mV of zero.

```
  VPD                 +-------------- pretia --------------+        +------ postamp ------+
   |                  |                                     |        |  PMOS pair, LV      |
  photodiode  --IN--> | CS1 -> CS2 (RS2) -> CS3 (RF1) ------+-TIAO-> |  cascode mirror,    |--OUT--> comparator
  (I, 2 pF,           | FB -- RF3 || CF1 -- RF2 -- IN       |        |  CS stage, follower |         (100 fF)
   100 MOhm)          | FB -- RL -- SL -- IN       (low)    |        |  R8 || CF2 from FB  |
                      | RS2L + S2, RF1L + S3       (low)    |        |  R7 || C7, CBP      |
  GL (range) -------> | inverter pair -> switch gates       |        +---------------------+
                      | NMOS clamp IN -> FB                 |
                      +-------------------------------------+
  IN, FB --> ambient: RS1, RS2 + filters, integrator CI, ACQ and GL gain steps --AMB--> MA (in pretia)
  HOLD, ACQ -->       overload hold on TIAO, window comparators --> SETTLED

  bias_ref (constant-gm beta multiplier, start-up) --IB--> bias_dist --VB0, VB1, VB2--> postamp
                                                                            --VB3--> pretia bleeds
                                                                            --VB5--> ambient

  gain_ctrl (CLK, RST_N, RANGE_REQ, WINDOW) --GL--> standard-cell buffer --> GL
            RANGE, READY --> controller

  doctia joins FB to TIAO in the pre-TIA and FB to OUT in the post amplifier.
```
## Results

Run AR is `.ci/run` on a clean clone of commit 00c86b3 with an empty HOME
(doc/failures.rst lists every named run). Each figure that the table below and
the datasheet printed from run AM (commit bf63014) is the same to the printed
digit. doctia ended
SIGNOFF OPEN with 48 of 49 spec items and 5 of 5 planted faults passed; the open
item is the locked row ambient_acquisition_phase_margin, which is missed and stays
in signoff/pending. Its loop with ACQ high has -22.2 deg of phase margin at
ff_hot, 20 uA of steady light, high range. ngspice finds no operating point at
the four points of ff_cold and at the two of the low range at ss_cold, and at
ss_cold, 0.5 uA, high range the loop gain never falls through 0 dB; the datasheet
gives every point.
bias, postamp and pretia each ended SIGNOFF PASS. Every chain bench simulates the
four drawn blocks (pre-TIA, post amplifier, bias reference and bias distribution)
as extracted through Magic, with their parallel fingers merged (`make netlists`),
the ambient block's schematic with estimated wire loads, and the kit buffers of the
benches (sg13g2_buf_1) as their schematics. The sign-off tool labels these rows "on
the schematic" (signoff/pending, tool_netlist_label). The model rows compare the
behavioural model, fitted from block runs with the same netlists, with the chain;
the logic rows come from Icarus and from the routed logic. Corners are tt (1.20 V,
27 °C), ss_cold and ss_hot (ss, 1.08 V, -40 and 125 °C, passives wcs) and ff_cold
and ff_hot (ff, 1.32 V, -40 and 125 °C, passives bcs). The table is printed by
tools/results_table.py from the run's spec folder; "tt" gives the span over the
conditions and samples at tt. A row judged under one level of steady light names
it; a row that signoff leaves unmeasured is read point by point from its run
folders (tools/spec_rows.py).

| row | limit | tt | worst | where | status |
|---|---|---|---|---|---|
| transimpedance | at least 80, at most 125 kOhm | 96.91 | 87.207 | ff_cold | met on the schematic |
| bandwidth | at least 50 MHz | 133.3 | 62.413 | ss_hot | met on the schematic |
| rise_time | at most 9 ns | 3.881 | 6.3103 | ss_hot | met on the schematic |
| pretia_phase_margin | at least 55 deg | 70.92 | 60.287 | ff_cold | met on the schematic |
| bias_startup | at most 5 us | 1.193 | 2.0596 | ss_hot | met on the schematic |
| input_noise | at most 3 pA/rtHz | 0.9154 | 0.9154 | tt | met on the schematic |
| power | at most 6.5 mW | 3.216 | 3.216 | tt | met on the schematic |
| model_bandwidth | at most 10 % | 1.612 | 3.7965 | ff_cold | met on the schematic |
| pulse_amplitude | at least 160, at most 250 mV | 189.4 to 192.2 | 189.37 | tt sample 12 | met on the schematic |
| pulse_droop | at most 7 % | 0.9489 | 2.0668 | ff_hot | met on the schematic |
| postamp_phase_margin | at least 55 deg | 65.85 | 60.207 | ff_cold | met on the schematic |
| ambient_loop_phase_margin | at least 60 deg | 87.97 to 90.2 | 86.037 | ff_cold ambient_current=20u low_range=0 | met on the schematic |
| ambient_acquisition_phase_margin | at least 45 deg | 73.04 to 89.52 | -22.24 | ff_hot acq=1 ambient_current=20u low_range=0 | missed, no figure at 7 of 20 points |
| overload_recovery | at most 30 ns | 37.5 | 48.75 | ss_cold | missed on the schematic (stretch) |
| split_feedback_rise_gain | at least 30 % | 45.3 | 35.957 | ff_cold | met on the schematic (stretch) |
| low_range_transimpedance | at least 20, at most 31.25 kOhm | 24.7 | 22.377 | ff_hot low_range=1 | met on the schematic |
| low_range_bandwidth | at least 50 MHz | 142.2 | 68.13 | ss_hot low_range=1 | met on the schematic |
| low_range_phase_margin | at least 55 deg | 74.27 | 64.314 | ff_cold low_range=1 | met on the schematic |
| low_range_pulse_amplitude | at least 160, at most 250 mV | 193.2 to 196.1 | 193.17 | tt low_range=1 photocurrent=8u sample 10 | met on the schematic |
| logic_bench | at most 0 failures | 0 | 0 | tt | met |
| logic_reset | at most 0 outputs | 0 | 0 | tt | met |
| flow_setup_slack | at least 0 ns | 2.291 | 2.2905 | tt | met |
| flow_hold_slack | at least 0 ns | 0.1089 | 0.1089 | tt | met |
| flow_violations | at most 0 violations | 0 | 0 | tt | met |
| low_corner | at most 100 kHz | 69.67 | 87.42 | ff_cold | met on the schematic |
| pretia_crossover | at most 200 MHz |  | 177.45 | ff_cold | met on the schematic |
| mirror_headroom | at least 0 mV | 27.41 | 11.158 | ff_hot | met on the schematic |
| mirror_headroom_mismatch | at least 0 mV |  | 5.7167 | ff_hot sample 12 | met on the schematic |
| clamp_share | at most 1 % | 0.6028 | 0.95592 | ff_hot | met on the schematic |
| output_offset | at least -15, at most 15 mV | -4.232 to 3.761 | -4.2322 | tt sample 16 | met on the schematic (stretch) |
| split_feedback_pole | at least 150, at most 400 MHz | 241.6 | 200.75 | ss_hot | met on the schematic |
| supply_gain | at most 0 dB | 17.34 | 17.856 | ss_cold | missed on the schematic (stretch) |
| supply_step | at most 5 mV | 62.93 | 73.426 | ff_cold | missed on the schematic (stretch) |
| low_range_input_noise | at most 3 pA/rtHz | 1.618 | 1.6183 | tt low_range=1 | met on the schematic |
| low_range_compression | at least -1, at most 1 dB | -0.06947 | -0.92175 | ff_hot | met on the schematic |
| range_change_settling | at most 2 us | 0.01625 | 0.56813 | ff_hot | met on the schematic |
| powerup_settling | at most 11 us | 7.145 | 9.5181 | ss_cold | met on the schematic |
| range_ready_after_settling | at least 0 us | 1.984 | 1.4318 | ff_hot | met on the schematic |
| low_range_model_bandwidth | at most 10 % | 1.011 | 2.1891 | ff_cold | met on the schematic |
| ambient_transimpedance | at least 80, at most 125 kOhm | 96.54 to 96.76 | 86.481 | ff_cold ambient_current=20u | met on the schematic |
| ambient_rise_time | at most 9 ns | 3.875 to 3.879 | 6.2944 | ss_hot ambient_current=5u | met on the schematic |
| ambient_pulse_amplitude | at least 160, at most 250 mV | 188.6 to 191.9 | 188.58 | tt ambient_current=20u sample 12 | met on the schematic |
| low_range_ambient_transimpedance (20 uA of steady light) | at least 20, at most 31.25 kOhm | 24.49 | 22.319 | ff_hot ambient_current=20u low_range=1 | met on the schematic |
| low_range_ambient_pulse_amplitude (20 uA of steady light) | at least 160, at most 250 mV | 192.5 to 195.3 | 192.5 | tt ambient_current=20u low_range=1 photocurrent=8u sample 10 | met on the schematic |
| ambient_offset (20 uA of steady light) | at most 0.666 mV | 0.5067 | 0.50667 | tt ambient_current=20u, sigma of 16 samples | met on the schematic |
| ambient_powerup_acquisition | at most 100 us | 9.844 | 55.887 | ff_hot | met on the schematic |
| ambient_range_acquisition | at most 100 us | 6.163 to 8.489 | 48.945 | ff_hot low_range=1 | met on the schematic |
| ambient_settling | at most 400 us | 106.8 to 148.9 | 217.97 | ss_cold low_range=0 | met on the schematic |
| ambient_hold_droop | at most 0.2 mV | 0.0521 | 0.1823 | ff_hot | met on the schematic |
| ambient_hold_kick | at most 2 mV | 0.6665 | 0.9911 | ff_cold | met on the schematic |
| ambient_overload | at least -2, at most 2 mV | 0.1528 | 0.2541 | ss_cold | met on the schematic |
| ambient_off_input_noise | at most 0.919 pA/rtHz | 0.9154 | 0.9154 | tt | met on the schematic |
| ambient_input_noise (5 uA of steady light) | at most 3 pA/rtHz | 2.091 | 2.0907 | tt ambient_current=5u | met on the schematic |
| ambient_block_current | at most 30 uA | 17.83 | 28.166 | ff_hot | met on the schematic |

ambient_input_noise is judged at 5 uA of steady light alone. Under more steady
light the input noise rises, and at 20 uA it exceeds 3 pA/rtHz.

Against run AF (commit 10244e1, finger by finger) every figure of a row without
mismatch is the same to the printed digit, except the two acquisition rows (worst
55.9 against 46.1 us and 48.9 against 60.7 us, read where a ringing loop last leaves
a window after ACQ falls) and clamp_share at tt (0.603 against 0.618%). The rows
under mismatch draw other samples, because a merged device draws once for all its
fingers. doc/failures.rst gives both, with the spreads compared.

Each GL edge kicks OUT through the switch gates, by more than an echo. The
range_change bench prints the largest departure of OUT from rest after each edge
(run AM, chain with the logic acting):

| corner | kick of the edge to the low range (mV) | kick of the edge back (mV) | settled within 4 mV, each edge (ns) |
|---|---|---|---|
| tt | -238 | +364 | 6.9 / 16.2 |
| ss_cold | -137 | +168 | 7.2 / 9.2 |
| ss_hot | -120 | +260 | 11.2 / 12.9 |
| ff_cold | -316 | +433 | 6.9 / 19.7 |
| ff_hot | -247 | +560 | 568.1 / 229.7 |

The range must therefore change only outside a listening window, which is the
control logic's rule; OUT is back within 4 mV of rest within 20 ns at four
corners and within 0.57 us at ff_hot, under the 2 us of range_change_settling.

The pulse bench gives the headroom of the chain at rest (VQ, the pair's tail and
the second stage's load), the lowest OUT during a 2 µA pulse and the least VDS
minus VDSAT of the post amplifier's cascode mirror (run AM):

| corner | VQ (V) | tail VSD (V) | load VSD (V) | lowest OUT (V) | mirror margin (mV) |
|---|---|---|---|---|---|
| tt | 0.405 | 0.360 | 0.421 | 0.211 | 27.4 |
| ss_cold | 0.464 | 0.134 | 0.190 | 0.254 | 36.2 |
| ss_hot | 0.390 | 0.256 | 0.294 | 0.179 | 28.1 |
| ff_cold | 0.400 | 0.506 | 0.569 | 0.223 | 27.2 |
| ff_hot | 0.342 | 0.609 | 0.642 | 0.165 | 11.2 |

Over the 16 mismatch samples at tt the output offset (OUT at rest minus TIAO at
rest) spans -4.23 to 3.76 mV with a sigma of 2.20 mV, and at ff_hot the mirror
margin spans 5.72 to 13.1 mV (run AM). A comparator threshold on OUT must sit
clear of that spread. VB1 comes from a copy of the cascode on a triode stack of
the bottoms' length in bias_dist, which follows the bottoms' threshold.

The range switches were sized from their on-resistance at each corner's VQ (run
Q). At ss_cold SL is 2.8% of RL, S2 and S3 are 4.5% of their 2.7 kOhm resistors at
rest, and S3 is 7.0% at the peak of a 16 µA pulse (doc/failures.rst).

The crossings of process, supply and passives (doc/crossings.rst, run AA, before
the ambient block) meet every locked row of both ranges. At the hot ff crossings
three project rows are missed (the mirror margin, the low range's compression and
the clamp's share), which is listed in signoff/pending. The overload recovery
misses its stretch limit at tt, ss_cold and ss_hot, and the supply rows
supply_gain and supply_step miss at every corner. doc/failures.rst gives the
causes. Items that are not met or not built are listed in signoff/pending, which
`make check` prints.

The datasheet (doc/datasheet.rst) covers both ranges, the logic and each drawn
block, from runs AR (the chain and the blocks' own configurations), AP (the
model's records at every corner) and AQ (the photodiode capacitance sweep), which
give runs AM, AK and AL's figures to the printed digit. In run AL (ac and loop
benches at ss_hot and ff_cold) the high range keeps its margins from 1.7 to 2.5 pF
and the low range from 1.4 to 2.8 pF: the phase margin at ff_cold sets the lower
end and the bandwidth at ss_hot the upper one, so a
photodiode must stay within about 15% under and 25% over its 2 pF. Each range's
input for 1 dB of compression, at every corner, is in the datasheet (run AK):
the chain's 1 dB point is 4.02 to 5.22 uA in the high range and 15.9 to 20.3 uA
in the low range, least at ff_hot, where OUT rests lowest.

### CI time

Run AS is `.ci/run` on a clean clone of commit e326e5e, with the kit's lock folder
beside it and an empty HOME, on an idle 8-core machine. It took 11 min 31 s of wall
time and 70.4 CPU-minutes (4146 s user and 75 s system, GNU time of the whole run),
inside CI's budget of 30 minutes and 150 CPU-minutes, and its values.csv of doctia
is run AR's line for line. Runs AO (6ca6af9) and AR (00c86b3) took 10 min 26 s and
63.9 CPU-minutes, and 13 min 22 s and 81.6 CPU-minutes, on the same decks and
netlists: the benches' CPU time summed to 55.5, 70.8 and 61.0 minutes in runs AO,
AR and AS, so this machine's speed varies from run to run by up to about 30%; why
was not looked into. The phases of run AS, from its log and the folders' times:

| phase | wall time |
|---|---|
| packages, the own tests (`pytest -n 4`, 516 tests) and `make netlists` | 68 s (tests 50 s) |
| signoff/doctia.toml: spec (288 bench runs) | 537 s |
| signoff/doctia.toml: planted faults (5) | 86 s |
| signoff/bias.toml, postamp.toml, pretia.toml, one after another beside doctia | 13 s, 23 s, 20 s |
| whole run | 691 s |

The CPU time of each bench of doctia's spec phase, summed over its runs from the
run folders' logs (tools/run_times.py, run AS):

| bench | runs | minutes | longest run (min) |
|---|---|---|---|
| pulse | 111 | 17.5 | 0.27 (tt_sample_3) |
| ambloop | 56 | 15.7 | 1.92 (ff_cold_acq_1_ambient_current_0.5u_low_range_1) |
| ambrange | 10 | 5.6 | 2.34 (ff_hot_low_range_1) |
| ambacq | 5 | 4.2 | 2.09 (ff_hot) |
| overload | 5 | 2.7 | 0.58 (ff_cold) |
| model | 5 | 2.2 | 0.48 (ss_cold) |
| startup | 5 | 2.0 | 0.41 (ss_cold) |
| ambstep | 10 | 1.9 | 0.23 (tt_low_range_0) |
| compare | 5 | 1.8 | 0.49 (ff_cold) |
| ac | 25 | 1.1 | 0.09 (ss_cold_ambient_current_20u) |
| flow | 1 | 1.1 | 1.08 (tt) |
| psr | 5 | 0.8 | 0.18 (ff_cold) |
| range_change | 5 | 0.8 | 0.20 (ff_cold) |
| powerup | 5 | 0.6 | 0.15 (ff_hot) |
| loop | 10 | 0.6 | 0.09 (ss_cold_low_range_1) |
| ambhold | 5 | 0.5 | 0.12 (ss_cold) |
| ambovl | 5 | 0.5 | 0.12 (ff_cold) |
| logic | 1 | 0.4 | 0.42 (tt) |
| noise | 3 | 0.4 | 0.18 (tt) |
| compression | 5 | 0.3 | 0.08 (ss_cold) |
| postloop | 5 | 0.2 | 0.06 (ff_cold) |
| idle | 1 | 0.1 | 0.13 (tt) |
| all | 288 | 61.0 | |

No run took over 2.4 minutes. ambloop's share is mostly the seven runs with ACQ high
that find no operating point or fall back to the transient, about 2 minutes each
(signoff/pending). On a 2-core machine the same CPU time would take about 40
minutes of wall time, an estimate that was not timed. doc/failures.rst ("CI time
before the budget") gives the times before these changes and what changed them.

## Layout

Every block is drawn by a short KLayout script of its own, which places the kit's
PCells (nmos, pmos, rppd, cmim, ptap1, ntap1) one at a time and wires them with
the helpers of layout/draw.py. `make layout` writes the four GDS files under
build/gds, and each chain bench simulates all four extracted. The ambient block is
not drawn yet, so the chain benches simulate its schematic with estimated wire
loads on IN, FB, AMB and SETTLED.

### Pre-TIA

The pre-TIA is drawn by layout/pretia.py. It is 88.31 um by 58.65 um (5179 um²) and passes the kit's
DRC deck and LVS against circuits/pretia.spice (`signoff run signoff/pretia.toml`
on the tree of commit f8547fc). The extraction adds 270.7 fF of wiring in all.
The ambient sink MA sits between the first range-select inverter and the first
stage, directly above the IN line, and drops onto IN through a 0.4 um stub. Net IN
carries 13.22 fF of wiring, 0.30 fF more than before MA, and MA's own drain adds
about 1.9 fF (a hand AC run at tt), against the 20 fF that the plan allows. doc/pretia_layout.png is drawn from the GDS by
layout/plot.py (`make doc/pretia_layout.png`).

![pre-TIA layout](doc/pretia_layout.png)

The three stages are identical cells side by side in one orientation, each with
its NMOS below and its bleed PMOS above in a shared n-well. The loads and the four
local feedback resistors form one array (dummy, R1, RS2, RS2L, R2, RF1, RF1L, R3,
dummy) above the stages. RS2L and RF1L are half as long as RS2 and RF1, and a
dummy tied to VDD fills each of their columns to the same length. S2 and S3 stand
in a row between the drain tracks and the array, S2 between the drops of RS2 and
R2 and S3 between those of RF1 and R3, with a substrate tap beside S3. RF2, RF3
and RL are seven 0.5 um units in a column with a dummy at each end (RF3, RF2 in
four units, RL in two), left of the first stage, with CF1 beside them. IN runs
about 13.5 um from RF2 to the first gate, with SL and the clamp on it, and TIAO
leaves at the far right. The inverter pair shares the stages' n-well and rails
between the clamp and the first stage, and its output lo runs to SL and under the
gate straps of S2 and S3. FB returns around the column and under the ground rail,
which lies between it and IN, and RL's far end drops onto it.

| net | extracted wiring (fF) | high range only, before the low range (fF) |
|---|---|---|
| IN | 12.9 | 10.6 |
| d1 | 28.5 | 23.1 |
| d2 | 32.7 | 26.0 |
| TIAO | 18.9 | 16.9 |
| mid | 3.1 | 3.1 |
| FB | 9.9 | 8.5 |
| VB | 34.8 | 34.7 |
| rl_in | 2.6 | |
| s2_x | 4.9 | |
| s3_x | 4.9 | |
| lo | 14.9 | |
| lo_b | 1.9 | |
| GL | 0.9 | |

The per-net figures add each net's capacitance to every other net, read from
build/extracted/pretia.spice (`signoff extract signoff/pretia.toml pretia` on
commit b59b357, and on commit ac59672 for the right-hand column). Of VB's 34.8 fF,
27.9 fF is to VDD. The kit's pmos PCell draws some Metal1 strips twice and puts a
Substrate (40/0) marker on one contact square, and its ntap1 draws nBuLay under
the tap, so layout/pretia.py keeps one copy of each strip.

The off low-range branch couples FB to IN through about 0.6 fF (RL into SL's
drain, whose strips lie beside IN), which the model fit carries as a feedthrough
capacitance across the feedback network (model.network_feedthrough_ff).

### Post amplifier

layout/postamp.py draws the post amplifier (`make build/gds/postamp.gds`). It is
181.36 um by 212.26 um (38495 um²) and passes DRC and LVS against
circuits/postamp.spice in `signoff run signoff/postamp.toml`. Six CBP units of
80 um by 53.32 um (38.46 pF) fill the lower five sixths, because the kit allows at
most 5625 um² of MIM in one device. The input pair is one 36-finger row of 9 um
fingers, xm1 and xm2 in ABBA units with a dummy unit at each end, in one n-well
tied to tail. The tail and the second stage's load share one row of 4 um fingers
(the VB0 unit's), in a well on VDD. The mirror bottoms are interleaved ABBA, and
the two cascodes stand side by side. R8 and R7 are five 31.1 um rppd units each,
interleaved 8 7 7 8 8 7 7 8 8 7 between two grounded dummies. CF2 and C7 are 25
and 19 units of one 3.94 um square MIM (23.9 fF), listed one by one in the
schematic.

![post amplifier layout](doc/postamp_layout.png)

| net | extracted wiring (fF) |
|---|---|
| inn | 73.8 |
| tail | 85.3 |
| stage1 | 66.6 |
| stage2 | 66.0 |
| diode | 64.2 |
| foot1, foot2 | 39.2, 39.3 |
| VB0 | 64.1 |
| VB1 | 61.2 |
| INP | 20.6 |
| FB | 23.0 |
| OUT | 23.5 |
| bypass | 100.7 |
| all nets | 589.9 |

Of inn's 73.8 fF, 18.0 fF is to FB and 18.0 fF to bypass, and so acts as part of
CF2 and of C7. The figures are read from build/extracted/postamp.spice (`signoff
extract signoff/postamp.toml postamp` on commit ea884d7), each net's capacitance
to every other net added up.

### Bias blocks

layout/bias_ref.py and layout/bias_dist.py draw the two bias blocks. bias_ref is
82.36 um by 38.02 um (3130.9 um²) and bias_dist 54.26 um by 21.20 um
(1150.3 um²), and both pass DRC and LVS in `signoff run signoff/bias.toml`. In
bias_ref, xm1 sits between the two four-finger halves of xm2 with a dummy at each
end, and the cascode row above repeats that order. xm3, xm4 and xm5 form one
12-finger PMOS row, and xr1 is four straight 18.25 um units between two dummies,
laid along x. In bias_dist the three VB0 units form one 12-finger PMOS row, the
VB1 copy of the cascode stands beside its nine-device foot stack, VB2's diode
sits under its feed and VB3's diode beside its 600 fF MIM. VB5's feed xm10 and
diode xm11 stand at the left end, one above the other, joined by one riser.

![bias reference layout](doc/bias_ref_layout.png)

![bias distribution layout](doc/bias_dist_layout.png)

| net | extracted wiring (fF) |
|---|---|
| bias_ref: pgate | 156.1 |
| bias_ref: ngate | 24.3 |
| bias_ref: cascode | 21.6 |
| bias_ref: IB | 12.6 |
| bias_ref: all nets | 231.1 |
| bias_dist: VB1 | 15.1 |
| bias_dist: VB0 | 8.3 |
| bias_dist: VB3 | 7.7 |
| bias_dist: VB5 | 2.2 |
| bias_dist: all nets | 55.2 |

About 131 fF of pgate's wiring is the mirror's gate poly over its well, about
1% of the gate capacitance (build/extracted/bias_ref.spice, commit 6f938c2, and
bias_dist.spice on the tree of commit f8547fc). Each unit of xr1 adds the model's two heads of about 35 Ohm, so
xr1 reads 1.1% high and the extracted IB at tt is 19.84 uA against 20.14 uA on
the schematic.

### Area

| block | area (um²) |
|---|---|
| pretia | 5179.4 |
| postamp | 38495 |
| bias_ref | 3130.9 |
| bias_dist | 1150.3 |
| the analog IP, without the ambient block | 47956 (0.048 mm²) |

The range control logic adds its own routed block of 141.12 um by 147.42 um (see
Flow). The layout pictures are drawn by
layout/plot.py (`make doc/NAME_layout.png`).

## Range control logic

gain_ctrl (logic/gain_ctrl.sv) selects the gain range between shots. It runs from
the chip's 100 MHz control clock, and its GL output drives the pre-TIA's GL pin
through a standard cell.

| port | direction | description |
|---|---|---|
| CLK | input | 100 MHz control clock |
| RST_N | input | asynchronous reset, active low, released on CLK through two flops |
| RANGE_REQ | input | 1 requests the low range, asynchronous to CLK |
| WINDOW | input | high while the receiver listens for a shot's echoes, asynchronous to CLK |
| GL | output | to the pre-TIA, 1 selects the low range |
| RANGE | output | the range in effect, a copy of GL |
| READY | output | high only when the synchronised request equals GL and the hold-off has run out |

RANGE_REQ and WINDOW each pass a two-flop synchroniser. A change of the
synchronised request reaches GL on the next edge, but only while the synchronised
WINDOW is low, so a request with WINDOW low takes effect on the third CLK edge
after it. READY is registered from the logic's next state, so it falls on the
edge at which the synchronised request first differs from GL. Every change of GL
loads the hold-off counter with the larger of its remaining count and HOLDOFF.
Reset sets GL and READY to 0 and loads POWERUP_HOLDOFF.

| parameter | cycles | time at 100 MHz | covers |
|---|---|---|---|
| HOLDOFF | 200 | 2 us | the limit of range_change_settling; OUT settles in at most 0.57 us (ff_hot, run AM) |
| POWERUP_HOLDOFF | 1,100 | 11 us from the release of reset | the limit of powerup_settling; OUT settles 9.52 us after a supply ramp at ss_cold (run AM) |

The controller must keep one rule: WINDOW may rise only while READY is high and at
least three CLK periods after RANGE_REQ last changed. A controller that keeps it
never sees the range change during a shot. Each GL edge kicks OUT by 120 to 560 mV
for up to 20 ns, 0.57 us at ff_hot (run AM), so a change inside a window would look like an echo.

### Logic benches

`make logic` (logic/bench.sh) runs two benches in Icarus. gain_ctrl_tb.sv drives
gain_ctrl and the behavioural model together. Beside the unit that drives the
model, 84 further copies of gain_ctrl share the clock, one for each pairing of four
phases against the CLK edge with RANGE_REQ and WINDOW edges 0 to 20 ns apart, each
with the window first and the request first, for both directions of GL. A
reference written from the rules above checks GL and READY on every edge of every
copy, and the bench checks that GL never changes while the synchronised WINDOW is
high, nor while the raw WINDOW is high when the rule is kept, that a change inside
a window that breaks the rule comes with READY low, and that RANGE equals GL.
Directed cases on the model's unit check the power-up hold-off (READY rises 1,102
edges after RST_N is released), the hold-off of each change (200 edges, also after
three changes 60 cycles apart), the case of a request 3 ns before an edge with
WINDOW 1 ns after it, reset in the middle of a hold-off with a request pending,
and the ratio of OUT's swing between the ranges for one pulse inside a window,
3.6 to 4.4. The bench runs with no corner, so it uses the model's declared
nominal parameters (a feedback ratio of exactly 4) and gives 4.000. It prints
failures = 0 (run AM). gain_ctrl_reset_tb.sv starts with the clock, the inputs and
every register unknown, asserts RST_N 401 times at seeded random points for 50 ps
to 40 cycles with random RANGE_REQ and WINDOW activity around them, and samples
GL, RANGE and READY 1 ps after every clock and reset edge from the first assertion
on. It prints reset_unknowns = 0 (run AM). The planted fault
tests/faults/window_gate_dropped.patch makes the first bench count 848 failures in
a trial on a patched copy, and run U catches it.

### Flow

`make flow` (logic/flow.sh) takes gain_ctrl through the stock OpenROAD flow under
`$FLOW_HOME` with the platform ihp-sg13g2, its configuration and SDC in logic/flow/,
into build/flow. Both Liberty corners of the standard cells (slow, 1.08 V and
125 °C, fast, 1.32 V and -40 °C) are repaired together. The tracks are remade on
the cells' grid, the clock tree keeps a fanout of 8, only filler cells are placed,
and the SDC is read again after the clock tree is built, so that port delays count
from its mean arrival. RST_N, RANGE_REQ and WINDOW enter synchronisers, so their
paths to the first stage are bounded at 3 ns and their hold and removal checks are
dropped. The outputs have 2 ns of output delay and 10 fF of load. The script then
reads the routed design in OpenROAD once for each Liberty corner, with a 5% derate
of its own, and prints the worst slack of both.

| figure | run AM |
|---|---|
| setup slack, worst (slow corner) | 2.29 ns |
| hold slack, worst (fast corner) | 0.109 ns |
| route DRC, antenna and unrouted nets | 0, 0, 0 |
| logic cells (without fill and tap) | 119 |
| cell area | 1901.5 um² |
| core | 100.8 x 102.06 um (10288 um²) in a 141.12 x 147.42 um die |

The setup slack is set by the 3 ns bound on RST_N into the first reset flop, not by
a path between registers. The worst hold check is the removal of the synchronised
reset at a request flop. Both corners are timed with the flow's one extraction of
the routed wiring, so the slow and fast corners differ in their cells only. The
core is far larger than the logic because the platform's power ring needs a core
of 100 um or more. doc/gain_ctrl_layout.png is drawn from the routed GDS by
layout/plot.py (`make doc/gain_ctrl_layout.png` after `make flow`).

![routed range control logic](doc/gain_ctrl_layout.png)

### Range change with the logic acting

In the range_change bench gain_ctrl runs in d_cosim and drives the chain (Benches
below). READY rises 2.00 us after each GL edge at every corner, against OUT's
settling within 0.57 us (run AM).

| corner | 2 µA, high range (mV) | 8 µA, low range (mV) | transimpedance ratio | settling after GL rise / fall (µs) | READY after GL rise / fall (µs) |
|---|---|---|---|---|---|
| tt | 190.8 | 194.6 | 3.92 | 0.007 / 0.016 | 2.000 / 2.000 |
| ss_cold | 208.0 | 215.0 | 3.87 | 0.007 / 0.009 | 2.000 / 2.000 |
| ss_hot | 210.8 | 211.1 | 3.99 | 0.011 / 0.013 | 2.000 / 2.000 |
| ff_cold | 171.7 | 176.4 | 3.89 | 0.007 / 0.020 | 2.000 / 2.000 |
| ff_hot | 173.4 | 175.3 | 3.96 | 0.568 / 0.230 | 2.000 / 2.000 |

The transimpedance ratio is the high range's over the low range's, from the two
pulses, and follows the ratio of the feedback networks with the rppd spread. The
pulse of the return to the high range equals the first to 0.02 mV at every corner.

## Setup

doctia needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3
with numpy, pytest and the plotting packages of doc/requirements-plots.txt
(matplotlib, Pillow), Icarus Verilog and Verilator, GNU make, and the project's
sign-off tool `signoff`. signoff
is required. It runs every bench at every corner and judges each figure against the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

The layout needs KLayout (with the kit's PCells under
`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`), Magic and Netgen. The range control
logic needs Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts under
`$FLOW_HOME` (default /opt/orfs/flow, platform ihp-sg13g2), and the range change
bench needs ngspice's Icarus code model (ivlng) for d_cosim.

```
make sim CORNER=tt TEMP=27     # ac and pulse benches of the whole chain at one corner
make check                     # the test command: own tests, signoff run, pending list
```

| target | does |
|---|---|
| `make sim CORNER=... TEMP=...` | ac and pulse benches of the chain. CORNER is tt, ss or ff (also typical, slow and fast), each at its own supply (1.20, 1.08 or 1.32 V), TEMP in °C |
| `make noise` | the noise bench at tt |
| `make layout` | the four GDS files under build/gds, from layout/pretia.py, postamp.py, bias_ref.py and bias_dist.py |
| `make netlists` | the layout, each block's extraction by `signoff extract`, and that netlist with its parallel fingers merged (tools/merge_fingers.py) in build/merged, the netlists of every chain bench |
| `make drc`, `make lvs` | the kit's DRC deck, and LVS against the schematics, for the four blocks through signoff/pretia.toml, postamp.toml and bias.toml |
| `make pex` | extracts the four blocks (`make netlists`) and reruns the ac, pulse, loop, postloop and compression benches of the chain on them at the five corners, both ranges, and fails on any missed row |
| `make crossings` | the crossings of doc/crossings.rst, outside CI, and fails on any missed row |
| `make doc/NAME_layout.png` | the picture of a drawn block from its GDS |
| `make model CORNER=...` | refits the behavioural model at one corner and writes its parameters to build/model/CORNER.svh |
| `make records` | `make linearity` and `make walk`: the model's long records at the five corners, outside CI, in build/records |
| `make logic` | the logic's self-checking bench and its reset test in Icarus, in build/logic |
| `make flow` | the logic through the stock OpenROAD flow, in build/flow, with its slack, violations, area and cell count |
| `make cdiode` | the ac and loop benches at ss_hot and ff_cold in both ranges over 1.4 to 3 pF of photodiode capacitance in steps of 0.1 pF, outside CI, in build/signoff/cdiode |
| `make datasheet RUN=... RECORDS_RUN=... SWEEP_RUN=... BLOCKS_RUN=...` | doc/datasheet.rst and doc/plots/*.png from the last `signoff run` of signoff/doctia.toml, the last records, the last capacitance sweep and the last runs of the blocks' own configurations, naming the four runs |
| `make check` | the own tests (in up to four workers), `signoff run` of every configuration in signoff/ (doctia, and bias, postamp and pretia one after another beside it, their output shown when doctia's run ends), and the pending list |

Every chain bench simulates the four extracted blocks, so `make sim` and `make
noise` build the layout and its merged netlists first. Magic writes each drawn
finger as a device of its own. tools/merge_fingers.py joins the fingers that
share gate, bulk, size and both nets into one device with m the finger count,
which the kit's model treats as the fingers together (the pulse bench at tt gives
every figure of the unmerged netlist to the last printed digit), and every chain
run takes about a third of the time (8.7 against 30 s for the pulse bench at tt,
hand runs on the netlists of run AG). Under mismatch the kit scales the threshold
and mobility draws with m, but draws width and length once a device, so a merged
device's share of those is sqrt(m) times that of its separate fingers; the merged
netlists also need nodesets on AMB to find the operating point at ss_cold
(doc/failures.rst gives both). CI runs `.ci/run`, which installs what it uses and
calls `make check`.

## Blocks

| block | file | ports |
|---|---|---|
| pre-TIA | circuits/pretia.spice, layout/pretia.py | IN TIAO FB GL AMB VB VDD VSS |
| ambient-light loop | circuits/ambient.spice (not drawn yet) | IN FB TIAO GL HOLD ACQ AMB SETTLED VB5 VDD VSS |
| post amplifier | circuits/postamp.spice, layout/postamp.py | INP OUT FB VB0 VB1 VB2 VDD VSS |
| bias reference | circuits/bias_ref.spice, layout/bias_ref.py | IB VDD VSS |
| bias distribution | circuits/bias_dist.spice, layout/bias_dist.py | IB VB0 VB1 VB2 VB3 VB5 VDD VSS |
| range control logic | logic/gain_ctrl.sv, logic/flow/ | CLK RST_N RANGE_REQ WINDOW GL RANGE READY |
| top | circuits/doctia.spice | IN OUT GL HOLD ACQ SETTLED VDD VSS |

FB is brought out of each amplifier so that the loop benches can open the loop
where the specification places it. In doctia FB is joined to TIAO and to OUT. VB3,
the gate line of the pre-TIA's bleed sources, is a fourth line of the bias
distribution beside VB0 to VB2. It is made by its own PMOS diode and held to VDD by
600 fF. VB1, the gate line of the post amplifier's cascodes, comes from a copy of
a cascode at the cascodes' current density on a triode stack of nine devices of
the bottoms' length, so that the bottoms' VDS follows their threshold over
corners and VB1's offset stays near 1 mV at one sigma (doc/failures.rst).
VB5, the ambient block's gate line, is a PMOS diode fed by a 1/16 copy of IB
(1.25 uA).

| doctia pin | direction | description |
|---|---|---|
| IN | input | photodiode anode |
| OUT | output | to the comparator, rests near VQ and falls with an echo |
| GL | input | range select, high for the low range |
| HOLD | input | high during a shot, holds the ambient loop |
| ACQ | input | high for the acquisition time after power-up |
| SETTLED | output | high while the ambient loop has cancelled the steady light |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Benches

Every bench is a plain ngspice deck in benches/ that the sign-off tool runs at each
corner. The photodiode is a current source from VPD (tied to VDD) into IN with
2 pF and 100 MOhm across it, OUT drives 100 fF, and pulses have 4 ns edges. GL is
driven through the kit's sg13g2_buf_1 on transistors from the deck parameter
low_range (0 or 1, default 0), and the pulse bench takes its current from
photocurrent (default 2u), so each low-range row is its bench with `at =
{low_range = 1}`. The ac and loop benches take the photodiode capacitance from
cdiode (default 2p), which `make cdiode` sweeps. In the range_change bench the
range control logic drives the buffer instead. HOLD and ACQ come through kit
buffers from the deck parameters hold and acq (default 0), and the steady
photocurrent from ambient_current (default 0), a source of its own into IN, so the
rows under light are their benches with `at`. The parameter is not called ambient,
because ngspice does not tell a parameter from a subcircuit of the same name. The
powerup and ambacq benches raise ACQ for the first 40 us, as the range control
logic will after power-up. The ambrange bench still raises ACQ for 40 us at each
GL edge, which the logic will not do (signoff/pending, review_36_integrator_reset).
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
| postamp_loop | pm_deg, ugf_mhz, a0_db of the post amplifier alone (signoff/postamp.toml), INP fed from a self-biased copy of a pre-TIA stage through 680 Ohm, OUT loaded with 100 fF |
| bias_startup | settle_us, worst of 0.1 µs and 20 µs supply ramps from 0 V, until IB and a unit device's current on each of VB0 to VB3 are within 2% of their operating points, the bias blocks alone (signoff/bias.toml) |
| postamp_cin | cin_ff, the post amplifier's input capacitance at 100 MHz (188.6 fF at tt, `signoff sim` on commit ac59672), the load of pretia_loop |
| pmos_fingers | VSG of sg13_lv_pmos diodes of equal current density and different finger widths |
| psr | peak_gain_db (VDD to OUT over 1 to 100 MHz) and peak_freq_mhz, cathode_gain_db (photodiode cathode to OUT), step_excursion_mv (OUT after a 10 mV, 1 ns VDD step), the cathode on a quiet source of its own |
| compression | compression_db, the gain for a 16 µA pulse over the gain for an 8 µA pulse in the low range, in one transient, with both amplitudes and baseline_shift_mv; clamp_share_pct, the overload clamp's peak current over the 16 µA pulse |
| range_change | with gain_ctrl acting: settle_low_us, settle_high_us and range_settle_us, the time from each GL edge until OUT stays within 4 mV of its rest level; ready_low_us and ready_high_us, READY's rise after each edge, and ready_margin_us, the least of READY's rise less OUT's settling; kick_low_mv and kick_high_mv, the largest departure of OUT from rest after each edge, with its sign; the three pulse amplitudes, range_ratio (the high range's transimpedance over the low range's) and rest_drift_mv |
| powerup | powerup_us, from the start of a 100 ns supply ramp until OUT stays within 4 mV of the rest level of a forced operating point |
| ambloop | pm_deg, crossover_khz and a0_db of the ambient loop, by double injection between the ambient block's output and MA's gate, and sense_mv, the settled V(FB) - V(IN) |
| ambacq | settle_us from the start of the supply ramp under 20 µA of light until TIAO stays within 10 mV of its rest level without light and SETTLED stays high, and tiao_error_mv at the end |
| ambrange | the same from a GL edge under 20 µA of light, low_range giving the range before the edge |
| ambstep | settle_us from a step of light from 0 to 10 µA with the normal gain, over a 500 µs record |
| ambhold | droop_mv of AMB over 10 µs of HOLD under 20 µA, hold_kick_mv (the largest OUT excursion within 1 µs of either HOLD edge) and ambient_ua, the ambient block's supply current |
| ambovl | overload_shift_mv, TIAO 2 µs after a 50 µA, 100 ns overload between shots under 20 µA, against its level before |
| switch_ron | on-resistance of SL, S2 and S3 at the corner's VQ as a share of their resistors, and of S3 with its source 45 mV higher |
| model | the behavioural model's fitted parameters, bw_model_mhz, bw_transistor_mhz and bw_error_pct of the high range, and the same with the prefix low_range_ for the low range (command model/fit.py with the decks benches/model_*.sp) |
| logic | failures of the logic's self-checking bench and reset_unknowns of its reset test (command logic/bench.sh, no corner) |
| flow | setup_slack_ns, hold_slack_ns, violations (with drc_violations, antenna_violations and unrouted_nets), area_um2, core_area_um2, cells and cells_with_fill of the routed logic (command logic/flow.sh, no corner) |
| linearity, walk | the model's records with their transistor checks (command model/records.py with benches/record_pulse.sp), outside CI |

The figures of idle, overload, compare, ambhold and ambovl that the decks compute
themselves (averages, differences, the probe amplitude and the margin match of the
bisections) have no tests of their own. Of the bench scripts, benches/measure.py and logic/flow_figures.py
are tested.

In the pulse bench, offset_mv is OUT minus TIAO at rest, and mirror_margin_mv is
the least VDS minus VDSAT of the post amplifier's cascode mirror (xm4 to xm7), from
the rest window before the pulse to the end of the record. The extraction gives
the drawn fingers new names, so the deck takes each VDS from the mirror's nodes
and each VDSAT from a copy of the device outside the chain, held at the device's
own terminal voltages with no mismatch of its own (mm_ok=0). The copy leaves out
the device's own threshold offset, about 1 mV of VDSAT at one sigma. The
compression bench reads the clamp's current from such a copy in the same way.

When overload prints recovered_in_range = 0, the probe had not recovered at the
largest gap of 120 ns, and recovery_ns is a lower bound.

The range_change bench runs gain_ctrl in ngspice's d_cosim with Icarus, compiled
with the wrapper benches/gain_ctrl_clock.sv into the run folder before the
transient. The wrapper makes CLK (100 MHz) inside Icarus, so its edges never cut
ngspice's time step. RST_N, RANGE_REQ and WINDOW come from bench sources through
50 Ohm and 10 fF, and GL reaches the pre-TIA through the kit's sg13g2_buf_1 on
transistors. Reset is released at 0.2 µs. The bench acts as a controller that
keeps the WINDOW rule: a window with a 2 µA pulse once READY has risen after the
power-up hold-off, a request for the low range at 15.7 µs, a window with an 8 µA
pulse once READY is back, a request for the high range at 22.2 µs and a last
window with a 2 µA pulse. The input bridges switch at half of VDD with no band
between (doc/failures.rst). ngspice cuts its step only where GL or READY
change, so the co-simulation costs about 0.3 CPU-seconds per simulated µs at tt
and 0.37 at ff_cold past a start of about 3 s (run AI), and the 24.75 µs run about 12 to 17 CPU-seconds a corner. A
failed compile ends ngspice with an error and exit status 1. The range_change
and compression benches run without a maximum time step. The post lines of both
repeat the pulse starts of their decks.

The pretia_loop bench takes its bleed gate from the chain's bias blocks, and
postamp_loop its gate lines, each simulated as schematics from the bench's own
include (the tool notes them as kit devices in no layout). The postamp_loop
margin depends on the source resistance of INP, and a resistor of TIAO's size at
the crossover reads about 3 degrees above the chain's postamp_phase_margin
(doc/failures.rst). postamp_cin, pmos_fingers and switch_ron gate no row and run only by hand, and
linearity and walk run from `make records`.

## Planted faults

Each planted fault is a patch in tests/faults that the sign-off tool applies to a
copy of the project, and each must make its check fail. The LVS faults were
caught in run AM, as in run Z before it.

| patch | slip | caught by |
|---|---|---|
| cc_small.patch | post amplifier's Miller capacitor 9 um square instead of 18 um, schematic and layout | postamp_phase_margin |
| cf1_large.patch | CF1 10 um square instead of 7 um, schematic and layout | split_feedback_pole (model fit) |
| low_local_length.patch | RS2L and RF1L drawn at the length of RS2 and RF1, schematic and layout | low_range_phase_margin |
| rf1_decimal.patch | RF1 ten times too long in the schematic | LVS of the pre-TIA |
| rf1_wrong_track.patch | RF1's top dropped to the d2 track in the layout | LVS of the pre-TIA |
| pair_dummy_on_diode.patch | the input pair's two dummies drawn with their drains on the diode bus | LVS of the post amplifier |
| bias_mirror_diode.patch | bias_ref's mirror diode tied on xm4's drain instead of xm3's | LVS of the bias blocks |
| window_gate_dropped.patch | gain_ctrl applies a range change without the window gate | logic_bench |
| sense_swapped.patch | the ambient block's integrator resistors taken from IN and its non-inverting sense resistor from FB | ambient_off_input_noise |

## Behavioural model

model/doctia_model.sv is a real-number SystemVerilog model of the chain, stepped at
a fixed 20 ps. The pre-TIA is its midband transimpedance times a pole pair, an inner
real pole and the lag of the split feedback (a pole at RF3 CF1 and a zero at
(RF2 parallel RF3) CF1). The post amplifier is its DC gain times the shelf of R7,
R8 and CBP, a real pole and a pole pair. TIAO and OUT clip at the levels that the
block runs show, and a seeded white current sized from .noise can be added at IN.

The model bench runs model/fit.py, which simulates the block decks
benches/model_*.sp at the corner it is given with the kit's models and the cells
of the run (the drawn blocks extracted). Each deck holds one copy with its own
bias: the pre-TIA's rest levels, a pre-TIA loaded by a post amplifier, a second
pre-TIA with IN held and FB driven (its feedback network alone), a post amplifier
driven from a source at TIAO's rest level, the pre-TIA with the ambient loop, and
the whole chain. The rest levels run first, then both ranges' decks run side by
side, four at a time, each in a folder of its own under the run folder, whose
data files come up to the run folder when it ends; each corner takes under a
minute.
The fit takes the feedback lag from the network, with a feedthrough capacitance
beside it that the off low-range branch adds, divides the lag out of the pre-TIA's
transimpedance and fits the rest by Sanathanan-Koerner iterations, takes the shelf
from the post amplifier under 1 MHz and its poles up to 300 MHz or more, the TIAO
floor and OUT ceiling from static sweeps, the OUT floor from a 0.4 V input step,
and the noise from .noise over 1 to 50 MHz. It then compiles the model with these
parameters in Icarus, sweeps it with sines, and prints bw_error_pct against the
chain's bandwidth from its own deck. It fails on a pole in the right half plane or
one too fast for the step. The row split_feedback_pole holds the fitted RF3 CF1
pole between 150 and 400 MHz, and the planted fault tests/faults/cf1_large.patch
(CF1 drawn 10 um square) moves it under that.

The model takes GL and holds a second set of pre-TIA parameters for the low range
(gain, pole pair, inner pole, lag, TIAO floor and noise). Both ranges run on every
step and GL selects one, so a range change in the model carries none of the
circuit's switching kick. fit.py runs the block decks a second time with GL high
and fits the low range the same way, except that the low range's feedback network
keeps the high range's zero, because RL moves only the pole, and its feedthrough
may be negative (doc/failures.rst). It prints the low range's figures with the
prefix low_range_, and the row low_range_model_bandwidth holds
low_range_bw_error_pct to 10% (at most 2.19%, ff_cold, run AM). `make model`
writes both sets to one file.

model/records.py carries the records that CI does not run, at the five corners.
linearity reads the model's transimpedance and its input for 1 dB of compression
in each range, for 0.1 to 8 uA pulses in the high range (reported to 4 uA) and 0.4
to 32 uA in the low range (reported to 16 uA); walk reads, in the high range, the
time at which OUT crosses 10 mV under its baseline for pulses of 0.2 to 50 uA.
Each record reruns the fit, then checks the model against three pulses of the
chain (1, 4 and 6 uA, and 4, 16 and 24 uA in the low range; 0.2, 2 and 50 uA).
linearity also finds the chain's own 1 dB point in each range, bracketing the
model's point with pulses of the chain 15% apart and interpolating in dB
(find_compression, tested on a soft clipper of known knee from either side). The records
run with the noise source off, so they give the mean response. The results are in
doc/datasheet.rst (run AK): the checks agree within 2.3% in transimpedance and
59 ps in crossing time, except at ff_hot, where the model stays 6.2% over the
chain at 4 uA in the high range and 5.8% at 16 uA in the low range: OUT rests
lowest there (0.34 V) and the chain compresses sooner than the model's clipping
levels allow, so the chain's own 1 dB point (4.02 and 15.9 uA there) is the figure
to read.

The model takes a steady input current (ambient) and the logic input hold. A sink
current follows the whole input current through a first-order low pass of corner
AMBIENT_HZ and is frozen while hold is high, so the pre-TIA sees the input through
a first-order high pass. fit.py takes AMBIENT_HZ from a further block deck, a pre-TIA with the ambient block and its own bias under 5 uA of light, as the
frequency where the transimpedance to TIAO falls 3 dB under its 1 MHz value, and
prints it as ambient_corner_khz. The corner is the loop's crossover at 5 uA, so
one value serves both ranges (they differ by under 3% on the schematic). With
AMBIENT_HZ at its default of 0 the loop is open and every other output of the
model is unchanged, and the logic bench runs it so.

tests/test_model.py checks the fits on responses of known poles, the reading of
every file, and the model itself in Icarus: the bandwidth and gain of a
Butterworth setting, the lift of the lag, a pulse's amplitude, the clipping levels
and the noise density, in both ranges, and the ambient sink's time constant, its
sign and its freeze under hold. It also lints the model in Verilator.

## Documents

doc/datasheet.rst is the IP's datasheet, built by `make datasheet` (doc/datasheet.py
and doc/plots.py) from a named signoff run, records run, capacitance sweep and the
blocks' own runs; it was last built from runs AR, AP, AQ and AR. Its ports
table gives HOLD, ACQ and SETTLED, and its operating conditions ACQ high for the
first 40 us after power-up and HOLD low outside a shot; their timing against
gain_ctrl comes with the logic that drives them. doc/crossings.rst (run AA) predates
the ambient block.

doc/design_review.rst holds the design review tables, doc/failures.rst the design
failures met so far with their causes and fixes and the list of named runs, and
doc/crossings.rst the runs at the crossings of process, supply and passives.
