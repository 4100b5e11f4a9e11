# doctia

doctia is the photodiode receiver front end of an automotive lidar chip on IHP
SG13G2. It turns the current of a 2 pF integrated photodiode into a voltage pulse
for a comparator, with 100 kOhm of transimpedance and at least 50 MHz of bandwidth,
from a 1.08 to 1.32 V supply over -40 to 125 °C. A split-feedback pre-TIA gives half
of the gain over a wide band. Its feedback resistor is RF2 in series with RF3, with
CF1 across RF3 only, so a fast path through RF2 stays open and a weak echo rises
quickly. RF1 around the third stage pushes the inner poles out. An AC-coupled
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

  doctia joins FB to TIAO in the pre-TIA and FB to OUT in the post amplifier.
```

## Results

Every figure below comes from run A: `signoff run signoff/doctia.toml` on the
schematic netlists with estimated wire loads (no layout is drawn yet), verdict
SIGNOFF OPEN. Run A took about 70 s of wall time on two cores (`taskset -c 0,1`).
Corners are tt (1.20 V, 27 °C), ss_cold and ss_hot (ss, 1.08 V, -40 and 125 °C,
passives wcs) and ff_cold and ff_hot (ff, 1.32 V, -40 and 125 °C, passives bcs).

| row | limit | tt | worst corner | worst |
|---|---|---|---|---|
| transimpedance | 80 to 125 kOhm | 96.9 | ff_cold | 87.2 |
| bandwidth | at least 50 MHz | 131.5 | ss_hot | 57.8 |
| rise_time | at most 9 ns | 3.89 | ss_hot | 6.72 |
| pretia_phase_margin | at least 55° | 70.7 | ff_cold | 58.2 |
| bias_startup | at most 5 µs | 1.27 | ss_hot | 1.94 |
| input_noise (tt only) | at most 3 pA/√Hz | 0.894 | | |
| power (tt only) | at most 6.5 mW | 2.81 | | |
| model_bandwidth | at most 10% | not built | | |
| pulse_amplitude (tt, 16 mismatch samples) | 160 to 250 mV | 190.9 | sample 10 | 190.6 |
| pulse_droop | at most 7% | 0.76 | ff_hot | 2.05 |
| postamp_phase_margin | at least 55° | 69.1 | ff_cold | 64.4 |
| overload_recovery (stretch) | at most 30 ns | 37.5 | ss_hot | 52.5, missed |
| split_feedback_rise_gain (stretch) | at least 30% | 48.5 | ff_cold | 34.5 |
| low_corner (project row) | at most 100 kHz | 70.1 | ff_cold | 88.2 |
| pretia_crossover (project row, ff_cold only) | at most 200 MHz | | ff_cold | 179 |

At ff_cold, where the loop gains are highest, the pre-TIA margin is 58.2° and the
post amplifier's 64.4°. At ss_hot, where the pre-TIA loop gain is lowest, the chain
keeps 57.8 MHz. The pulse bench gives the headroom of the chain at rest (VQ, the
pair's tail and the second stage's load) and the lowest OUT during a 2 µA pulse.

| corner | VQ (V) | tail VSD (V) | load VSD (V) | lowest OUT (V) |
|---|---|---|---|---|
| tt | 0.391 | 0.373 | 0.437 | 0.196 |
| ss_cold | 0.455 | 0.143 | 0.201 | 0.244 |
| ss_hot | 0.370 | 0.275 | 0.318 | 0.157 |
| ff_cold | 0.390 | 0.515 | 0.580 | 0.211 |
| ff_hot | 0.315 | 0.634 | 0.673 | 0.135 |

The overload recovery misses its stretch limit at every corner but ff_hot. It gates
nothing, and doc/failures.rst records it. Items that are not met or not built yet
are listed in signoff/pending, which `make check` prints.

## Setup

doctia needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3
with numpy and pytest, GNU make, and the project's sign-off tool `signoff`. signoff
is required. It runs every bench at every corner and judges each figure against the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

```
make sim CORNER=tt TEMP=27     # ac and pulse benches of the whole chain at one corner
make check                     # the test command: own tests, signoff run, pending list
```

`make sim` takes CORNER as tt, ss or ff (also typical, slow and fast), each at its
own supply (1.20, 1.08 or 1.32 V), and TEMP in °C. `make noise` runs the noise
bench at tt. CI runs `.ci/run`, which installs what it uses and calls `make check`.

## Blocks

| block | file | ports |
|---|---|---|
| pre-TIA | circuits/pretia.spice | IN TIAO FB VDD VSS |
| post amplifier | circuits/postamp.spice | INP OUT FB VB0 VB1 VB2 VDD VSS |
| bias reference | circuits/bias_ref.spice | IB VDD VSS |
| bias distribution | circuits/bias_dist.spice | IB VB0 VB1 VB2 VDD VSS |
| top | circuits/doctia.spice | IN OUT VDD VSS |

FB is brought out of each amplifier so that the loop benches can open the loop
where the specification places it. In doctia FB is joined to TIAO and to OUT.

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

The figures of idle, overload and compare that the decks compute themselves (an
average, the probe amplitude and the margin match of the bisections) have no tests
of their own. Only benches/measure.py is tested.

In the pulse bench, offset_mv is OUT minus TIAO at rest, and mirror_margin_mv is
the least VDS minus VDSAT of the post amplifier's cascode mirror (xm4 to xm7), from
the rest window before the pulse to the end of the record. The deck reads VDS and
VDSAT from the kit's PSP instances, so it needs the schematic device names.

When overload prints recovered_in_range = 0, the probe had not recovered at the
largest gap of 120 ns, and recovery_ns is a lower bound.

## Documents

doc/design_review.rst holds the design review table, and doc/failures.rst the design
failures met so far with their causes and fixes.
