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
stage's load 0.201 V (same run).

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

Open
----

The overload recovery (stretch row) is 30 to 52.5 ns over the corners against 30 ns
(run A). The clamp holds IN to 0.69 V at most (in_peak_v, same run), well under the
gate limit of the lv devices. What sets the remaining recovery time has not been
analysed yet. The row gates nothing and stays open.
