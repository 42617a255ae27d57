Opening error of the A1 loop
============================

The opening row asks that the trip point under a 1 MHz sine of peak 1.2 IREF lie no more than 5%
of IREF beyond the slow-ramp trip point, on both edges, at alpha = beta = 1. Section 4.2 of "A
Digitally Programmable Current Schmitt-Trigger" gives the error of a switch that comes td late as
equation (9), epsilon = 2 pi f (Xi / alpha) cos(asin(alpha / Xi)) td, and with an A1 of
gain-bandwidth product GBW as equation (10), epsilon = (f / GBW) (Xi / alpha) cos(asin(alpha /
Xi)). With Xi = 1.2 and alpha = 1 that is 0.417% per ns at 1 MHz, or 2.29% for an A1 of 29 MHz.
Equation (10) models A1 alone, so the study runs the loop alone, with an ideal comparator in A2's
place, and measures every later change to the loop the same way.

The study
---------

``make study-epsilon`` writes ``mocd3`` with units of 8 um2 (4/2 um, the old cell) and of 2.42 um2
(2.2/1.1 um, the chosen unit, ``doc/mocd.rst``), extracts each with wiring resistance, and runs
``raisize predict --study epsilon`` on both. ``make test`` runs it, and ``tests/epsilon_study.rs``
judges its results. The loop of each run holds:

- A1 between VBIAS and X, either A1 of the day (``build/amp/amp_a1.spice``, since 2026-12-25 the
  composite A1 of ``doc/amp.rst``, before it the folded one) or an integrator with the GBW and
  second pole of the main amplifier that fits A1's current: 29 MHz and 75 MHz at ss_hot, 36 MHz
  and 97 MHz at tt. The integrator is a study element (``benches/study/epsilon_parts.sp``) with a
  DC gain of 1e4, a 100 ohm output and its state held between 50 mV and VDD - 100 mV.
- M3 (4.8/1 um) with its gate at the operating point of the constant-R3 servo of
  ``doc/operating_point.rst``. The gate is fixed in the transients, because the servo's ideal
  amplifier rings numerically there.
- The extracted divider at a = b = 7, each ladder fed 10 uA, its dump on D, its bit lines driven
  from Q through drivers with 0.3 ns edges.
- The bench's 100 fF at X, 600 fF at Y (A2's input as the plan gives it, 300 fF in the run of
  4e9d8bf below), and D held on VBIAS by an ideal A3.
- VBIAS from the stack of the day plus 40 mV, as the fourth plan raises it (R31): 231.9 mV at tt,
  216.8 mV at ss_hot and 177.0 mV at fs_cold.
- An ideal comparator on Y against VBIAS. It decides within about 0.1 ns with 0.5 mV of
  hysteresis, and holds each decision against Y for about 10 ns, because the dividers' kick at X
  (X falls by up to 90 mV for a nanosecond when alpha turns off ahead of beta) would otherwise
  switch it back at once. The runs use gear integration, because the trapezoidal rule rings on
  this element.

Each case runs at eight frequencies from 100 kHz to 5 MHz. The drive is -1.2 IREF cos(2 pi f t),
two periods from the negative peak, where the loop has one state only, and the second period is
measured. The slow ramp passes each trip at 0.1 uA per us. The switching is the crossing of Q
through VDD/2, and epsilon is the input current there less the slow-ramp trip of the same
netlist, in the direction the input travels, over IREF, so a late switch is positive on both
edges. A half-period with no switching, with two, or with one the wrong way is refused, and so is
every sine of a case whose slow ramp does not switch exactly once each way.

Each case also runs a loop-gain probe at the rising trip (Q held low, 10 uA in, Middlebrook's
injection at Y). Its GBW is the loop gain times the frequency a decade below the crossover, where
M3 and C_X pass the loop unattenuated. The report prints equation (10) with that GBW and with the
model's (the integrator's, or A1's predicted GBW from ``raisize amp``).

The measurement code (``src/predict/wave.rs``) is tested on written waveforms in
``tests/epsilon.rs``. A switch planted 2 ns late gives equation (9) within 2% on both edges, an
early switch gives a negative figure, a rising and a falling edge taken the other way give the
opposite sign, and a half-period with no switching, three switchings or a switching the wrong way
is refused, as is a missing, empty or garbled file. Equation (10) at 29 MHz matches a hand
calculation (2.293%).

Results
-------

The figures of this section and the next come from ``make study-epsilon`` on the tree of 4e9d8bf
(2026-12-25), 106 ngspice runs in 4 min 10 s on eight cores, with the folded A1 and 300 fF at Y.
The section on the composite gives the run that replaced it.

.. list-table:: The loop at the rising trip, by the loop-gain probe
   :header-rows: 1

   * - A1
     - Divider
     - Corner
     - Probe GBW (MHz)
     - Crossover (MHz)
     - Phase margin (deg)
   * - integrator, 29 MHz
     - 8 um2
     - ss_hot
     - 28.89
     - 21.26
     - 39.4
   * - integrator, 36 MHz
     - 8 um2
     - tt
     - 35.87
     - 26.27
     - 37.9
   * - integrator, 29 MHz
     - 2.42 um2
     - ss_hot
     - 28.97
     - 25.29
     - 49.9
   * - integrator, 36 MHz
     - 2.42 um2
     - tt
     - 35.96
     - 31.42
     - 49.4
   * - A1 of the day
     - 8 um2
     - tt, ss_hot, fs_cold
     - 6.56, 5.26, 6.70
     - 5.33, 4.28, 5.48
     - 51.3, 52.0, 52.8
   * - A1 of the day
     - 2.42 um2
     - tt, ss_hot, fs_cold
     - 6.56, 5.26, 6.69
     - 5.42, 4.34, 5.56
     - 56.7, 56.9, 58.0

The probe reads the integrator's GBW within 0.4%, which ``tests/epsilon_study.rs`` holds within
3%. The plan's table of three poles (R28) gives 48.2 degrees at 450 fF and 34.3 degrees at
1030 fF at ss_hot. With the integrator, whose input adds nothing to X, C_X is 398 fF with the new
divider and 923 fF with the old (the parts below), and the loop keeps 49.9 and 39.4 degrees.

.. list-table:: Opening error of the integrator loop on the chosen divider, rising and falling
   edge, against equation (10) at the probe's GBW, in %
   :header-rows: 1

   * - f
     - ss_hot
     - eq. (10)
     - tt
     - eq. (10)
   * - 100 kHz
     - 0.199, 0.211
     - 0.229
     - 0.114, 0.184
     - 0.184
   * - 200 kHz
     - 0.416, 0.394
     - 0.458
     - 0.323, 0.369
     - 0.369
   * - 500 kHz
     - 1.122, 1.174
     - 1.145
     - 0.902, 0.944
     - 0.922
   * - 1 MHz
     - 2.224, 2.258
     - 2.290
     - 1.758, 1.868
     - 1.845
   * - 1.5 MHz
     - 3.288, 3.344
     - 3.435
     - 2.693, 2.784
     - 2.767
   * - 2 MHz
     - 4.248, 4.381
     - 4.580
     - 3.464, 3.599
     - 3.689
   * - 3 MHz
     - 6.120, 6.404
     - 6.870
     - 5.151, 5.372
     - 5.534
   * - 5 MHz
     - 11.308, 11.830
     - 11.450
     - 10.888, 10.988
     - 9.223

.. figure:: epsilon_integrator_2_42um2.svg

   Worse edge measured (solid) and equation (10) at the probe's GBW (dashed), integrator loop on
   the chosen divider. Written by ``raisize predict --study epsilon`` in the run above.

Every edge of the chosen divider agrees with equation (10) within 25% wherever epsilon passes 1%,
and ``tests/epsilon_study.rs`` holds that in CI. Up to 3 MHz the measured figure lies between
10.9% below and 2.5% above the prediction, further below as the frequency rises, as the exact
sine falls under equation (9)'s small-phase form. At 5 MHz it lies 1.2% below to 19.1% above, where
the loop's higher-order terms enter. With the old divider the loop agrees up to 2 MHz, and at 1 MHz
it gives 2.111% and 2.149% at ss_hot and 1.771% and 1.829% at tt, within 0.12 points of the new
divider's. Above 2 MHz it rings into the next edge: at tt the rising edge gives 3.518% against
5.548% at 3 MHz and 13.395% against 9.246% at 5 MHz, and at ss_hot 2.494% against 11.481% at
5 MHz (``doc/epsilon_integrator_8um2.svg``). The ladder's share therefore moves the loop's phase
margin by about 11 degrees and epsilon at 1 MHz by about 0.1 point, and A1's speed sets epsilon,
as the fourth plan expects.

A1 of the day in its loop
-------------------------

The folded A1 gave no figure. Its slow ramp switched 124 to 282 times at each trip on either
divider, and every sine half-period held 0 to 23 switchings, so every edge was refused. After each
decision the divider stepped 20 uA into X, X rose by up to 150 mV in 20 ns, and Y followed it up
through M3 faster than the 5 MHz to 7 MHz A1 could pull it down, so Y crossed back over VBIAS once
the comparator's hold had run out.

The composite in its loop
-------------------------

``make study-epsilon`` in ``.ci/run`` at a47367f ran the composite A1 with 600 fF at Y. It
switches once each way on the slow ramp on both dividers, but its trips sit at +10.73 uA to
+11.31 uA and -8.70 uA to -9.32 uA, and its opening error at 1 MHz on the chosen divider is 7.00%
and 12.25% at tt, 5.91% and 18.98% at ss_hot and 5.07% and 10.86% at fs_cold (rising and falling),
against 5.27%, 7.65% and 4.73% from equation (10) at the probe's GBW of 12.6 MHz, 8.7 MHz and
14.0 MHz. Edges above 1 MHz (ss_hot) or 2 MHz are refused. ``doc/amp.rst`` gives the causes: a GBW
well below the 29 MHz of the integrator, a main amplifier whose own resistance at node A shifts
the trips while the aux cannot follow, and an output that does not reach the clamp or the full
sink at the peaks. The listed miss ``a1_of_the_day_switches_once_an_edge_in_its_loop`` stays with
these figures. In the same run the integrator rows on the chosen divider, now with 600 fF at Y,
give 2.199% and 2.286% at ss_hot and 1.770% and 1.892% at tt at 1 MHz, and 49.6 and 49.1 degrees,
within 0.3 degrees and 0.03 points of the run of 4e9d8bf.

C_X by part
-----------

The study's C_X deck holds X with an AC source at VBIAS, Y at VBIAS (M3 at zero VDS, as at the
trip) and alpha at code 7, and reads each part's current through its own 0 V source.

.. list-table:: C_X at ss_hot, in fF at 1 MHz and 30 MHz
   :header-rows: 1

   * - Part
     - Old divider, 8 um2
     - Chosen divider, 2.42 um2
     - Fourth plan's budget
   * - bench pin
     - 100.0, 100.0
     - 100.0, 100.0
     - 100
   * - enabled divider ladder, with its own wiring
     - 811.6, 775.3
     - 286.5, 284.6
     - 250
   * - A1 of the day's input pair
     - 1067.0, 1065.6
     - 1067.0, 1065.6
     - 50 (the composite's main pair)
   * - the composite's input, with the filter's end (``.ci/run`` at a47367f)
     - 99.2, 32.8
     - 99.2, 32.8
     - 50
   * - M3's source side
     - 11.8, 11.8
     - 11.8, 11.8
     - 50 (with the clamp, the filter resistor's end and the sum bus)
   * - total
     - 1990.4, 1952.6
     - 1465.3, 1462.0
     - 450

The block is not laid out, so no sum bus, clamp or filter resistor is in the figures. The bench
part reads 100.0 fF in every case, which ``tests/epsilon_study.rs`` holds within 0.5 fF as the
check of the method. At tt and fs_cold the chosen divider puts 290.9 fF and 294.7 fF on X at
1 MHz.

A1's swing at the sine's peaks (R29)
-------------------------------------

At the positive peak IDIFF is +22 uA, Y sits at 118 mV (ss_hot) or 151 mV (tt), and the integrator
holds X within 0.2 mV of VBIAS up to 1 MHz. At the negative peak IDIFF is -22 uA, and M3, whose
source is then X and whose gate is fixed, cannot carry it. At tt Y runs into the integrator's limit
(1.095 V) and X falls 6.3 mV below VBIAS at 100 kHz and 12.2 mV at 1 MHz. At ss_hot Y reaches
871 mV at 100 kHz and X still falls 2.2 mV, and 8.3 mV at 1 MHz. A1 therefore leaves its linear
range at both corners studied, as R29 found, and the clamp from Y to X of the composite A1 work is
needed. With A1 of the day X moves by tens of millivolts at both peaks, because its loop chatters.

What is left to reach 5%
------------------------

At 1 MHz the integrator loop at 29 MHz gives 2.26% at ss_hot on the chosen divider, 5.4 ns of the
12 ns that 5% allows, against the plan's 5.5 ns for A1. That leaves 6.6 ns for A2 and the margin,
against the plan's 4.5 ns and 2.0 ns. The composite A1 reaches 8.7 MHz to 14.0 MHz in this loop
(``doc/amp.rst``), so A1 alone takes 5.9% to 19.0% at ss_hot, and three things stand between it
and the budget:

- Its GBW, at 16 MHz by the model and 8.7 MHz read in the loop at ss_hot, against 29 MHz.
- Its trips, 0.68 uA to 1.30 uA beyond IREF on the slow ramp, from node A's own resistance while
  the aux holds the operating point of rest.
- Its output at the sine's peaks, which reaches neither the clamp nor the booster's full sink in
  time, so that X leaves VBIAS by 18 mV to 92 mV.

C_X is no longer among them. The composite puts 99 fF on X at 1 MHz and 33 fF at 30 MHz at ss_hot,
against 1067 fF for A1 of the day, so C_X with the chosen divider is about 500 fF at 1 MHz and
430 fF at 30 MHz.

The opening row itself stays pending until the whole block exists.
