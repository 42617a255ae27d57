A1 and A3
=========

A1 holds the summing node X at VBIAS through M3, and A3 holds the dump node D at VBIAS as a
follower. Both are the same circuit at different currents, sized by ``raisize amp`` from the
device tables in ``build/tables``:

.. code-block:: sh

   raisize amp --role a1 --gbw 6MHz --cl 300f --pm 60
   raisize amp --role a3 --gbw 1MHz --cl 1p --pm 60

Each run writes ``build/amp/amp_ROLE.spice`` and ``build/amp/amp_ROLE.predicted``, the figures of
the hand model at every corner as ``name = value`` lines. ``make amp`` runs both (``A1_GBW``
sets A1's GBW). The amplifiers are measured on their schematics; their layout comes later.

Every bench figure below comes from ``signoff run signoff/schmitt.toml`` in ``.ci/run`` on a
clean clone of main at 974fb2b (2026-12-25). The loop-gain figures come from ``make study-gbw``
on the tree of the same commit, outside CI.

Circuit
-------

The PMOS input pair folds into NMOS sinks and NMOS cascodes. A PMOS mirror on the inverting side
turns the pair's current into the high-impedance node A, which drives the PMOS output device. The
mirror's gate also drives a copy of the inverting side's branch current into an NMOS diode,
whose mirror is the output's sink device. When the input moves so that the source device turns
off, the sink device turns on, so the output stage is push-pull. The compensation capacitor is a
``cap_mim_m3_1`` from the output to the fold node of the output side.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - inp
     - input
     - non-inverting input, VBIAS
   * - inn
     - input
     - inverting input, X for A1 and D for A3
   * - out
     - output
     - Y for A1, D for A3
   * - ibias
     - input
     - 0.5 uA into the pin, into an NMOS diode
   * - vdd, vss
     - supply
     -

Every mirror is made of equal unit devices, because a narrow device does not copy a wide one
(in a trial deck a 1.25 um PMOS copied 5 uA into a 10 um one in place of 8 uA). The NMOS unit is
2/8 um and the PMOS bias unit 1/2 um, each at 0.5 uA. The PMOS mirror unit is 8/8 um at 0.5 uA,
wide so that its gate stays near threshold and the mirror keeps its diode above the fold node at
sf_cold, where the PMOS threshold is highest.

Two diodes of 4/0.5 um sit on the fold nodes. They are off at rest (below 0.1 nA at sf_cold), and
once the output side's sink is full they take the pair's excess, so that the pair can steer its
whole tail. Without them the inverting branch stopped at twice its rest current, and with it the
sink device.

We departed from the plan in one point. The input pair's wells are tied to VDD, not to the pair's
common source. With the wells on the source, the gate-to-well capacitance of the large pair sits
on the common source, which then stops following the input above a few MHz, and the inverting
side's signal must pass the mirror. In the trial decks the first stage's transconductance lost
most of its phase by 5 MHz with the wells on the source, and kept most of it with the wells at
VDD. The cost is a lower VBIAS_MAX, 275 mV at sf_cold against VBIAS of 154 mV
(``doc/operating_point.rst``), which leaves 121 mV, and more capacitance at X.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Device
     - A1
     - A3
   * - input pair, each
     - 62 x 10/1 um (620 um2)
     - 37 x 10/1 um (370 um2)
   * - tail
     - 16 PMOS units, 8 uA
     - 8 units, 4 uA
   * - sinks, each
     - 10 NMOS units, 5 uA
     - 5 units, 2.5 uA
   * - cascode branches at rest
     - 1 uA, 10/0.5 um cascodes
     - 0.5 uA, 5/0.5 um
   * - mirror, each side, and its copy
     - 2 x 8/8 um
     - 1 x 8/8 um
   * - output source device
     - 4 x 4/0.5 um
     - 2 x 3/0.5 um
   * - output sink device
     - 8 x 20/1 um on a 20/1 um diode
     - 6 x 10/1 um on a 10/1 um diode
   * - compensation
     - 1854 fF (30.445 um square)
     - 5615 fF (52.985 um square)
   * - gate area
     - 2216 um2
     - 1228 um2
   * - current at rest, by design
     - 20.5 uA
     - 10.0 uA
   * - largest sink current, by design
     - 40 uA
     - 15 uA

The input pair is sized from the offset. The sinks and the mirror add their current mismatch,
divided by the pair's gm, and the pair takes what is left of the role's limit (0.75 mV for A1,
1.0 mV for A3). The sinks' gm is read from the tables at \|VDS\| = 0.1 V, where they sit. Devices
this large use the tables' coefficient of the larger measured size (10.62 mV um for
``pfet_01v8_lvt``, 5.32 mV um for ``nfet_01v8_lvt``, from the 4/4 um pairs). Where the loads
take more than half the variance, raisize sizes the pair to the limit alone and the prediction
shows the total above it.

The compensation capacitor is set by the lowest gm of the pair over the corners, so the
predicted GBW is at least the asked one at every corner. The phase margin of the hand model is
90 degrees less the output pole (gm of the source device over the load) and the mirror's pole
with its zero at twice its frequency. The fold node is left out, because in the first design
counting its pole put the margin about 30 degrees below the open-loop bench. raisize refuses a
GBW, load or phase margin that the model cannot meet at some corner, and names the corner.

Figures per corner
------------------

The benches are ``benches/amp_a1.sp``, ``benches/amp_a3.sp`` and their offset benches. The
open-loop gain is taken with the loop closed at DC by an inductor, VBIAS from the chosen stack
with 5 pF on it, and 300 fF at Y for A1 or 1 pF at D for A3. The output current is taken with the
input overdriven by 200 mV, which steers the whole tail (at 100 mV the off side kept about
1 uA). A1's output is held at VDD/2 when sourcing and at 0.1 V when sinking, and A3's at a copy
of VBIAS. The offset benches run each amplifier as a follower of VBIAS.

.. list-table:: A1 on its schematic
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_cold
   * - GBW, MHz
     - at least 49
     - 5.36
     - 4.30
     - 6.42
     - 5.82
     - 5.53
   * - predicted GBW, MHz
     -
     - 7.03
     - 6.00
     - 7.48
     - 7.75
     - 7.40
   * - phase margin, degrees
     - at least 60
     - 72.6
     - 72.2
     - 72.3
     - 76.7
     - 73.0
   * - predicted phase margin
     -
     - 74.0
     - 74.1
     - 73.9
     - 72.3
     - 74.4
   * - source current, uA
     - at least 25
     - 526
     - 318
     - 888
     - 201
     - 446
   * - sink current, uA
     - at least 25
     - 31.4
     - 31.7
     - 29.9
     - 27.7
     - 28.7
   * - current at rest, uA
     - at most 26
     - 18.1
     - 19.3
     - 16.9
     - 19.8
     - 17.1
   * - offset without mismatch, mV
     - within 0.5
     - 0.149
     - 0.226
     - 0.145
     - 0.284
     - 0.175

.. list-table:: A3 on its schematic
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_cold
   * - GBW, MHz
     - at least 1
     - 2.45
     - 1.98
     - 2.78
     - 2.17
     - 2.30
   * - predicted GBW, MHz
     -
     - 1.18
     - 1.00
     - 1.25
     - 1.30
     - 1.24
   * - phase margin, degrees
     - at least 60
     - 90.7
     - 92.3
     - 89.8
     - 106.4
     - 93.6
   * - predicted phase margin
     -
     - 60.8
     - 61.2
     - 62.1
     - 63.9
     - 61.5
   * - source current, uA
     - at least 10
     - 225
     - 140
     - 375
     - 84.9
     - 194
   * - sink current, uA
     - at least 10
     - 12.4
     - 12.7
     - 11.9
     - 10.8
     - 11.1
   * - current at rest, uA
     - at most 13
     - 9.00
     - 9.58
     - 8.52
     - 9.60
     - 8.58
   * - offset without mismatch, mV
     - within 0.5
     - 0.148
     - 0.236
     - 0.149
     - 0.269
     - 0.181

Under 40 fixed seeds at tt the offset's sigma is 0.642 mV for A1 (row: 0.75 mV) and 0.959 mV for
A3 (row: 1.0 mV). The hand model predicts 0.746 mV and 0.992 mV, 16% and 3% above. The systematic
offsets of A1 and A3 agree within 0.015 mV at every corner, so X against D stays far inside the
trip budget's 1 mV.

Each kind of predicted figure is compared with a second simulation by ``tests/predicted.rs``,
which reads the benches of the sign-off run and the predicted files after ``make test`` has made
them. The GBW must lie within 30% of the prediction, the phase margin within 10 degrees, the
offset sigma of 40 seeds within 30%, and A1's input Cgg within 30% at every corner. A1 meets all
four. The GBW is 0.72 to 0.86 of the prediction for A1, but 1.7 to 2.2 times the prediction for
A3, so for A3 the hand model is off by about a factor of 2, and the cause is not settled. A3's
GBW and phase margin are therefore known misses (``tests/misses``). The compensation current reaches node A
only through the cascode of the output side, whose gm at tt is 20.6 uS in A1 and 10.2 uS in A3, a
quarter of the pair's 81.8 uS and 41.6 uS, so above gm_c / (2 pi Cc) (1.8 MHz in A1, 0.3 MHz in
A3) the capacitor may no longer act as an integrator. A three-node model of the output side with
the operating point's gm and gds did not reproduce either bench (it put both
crossovers near 100 MHz), so it was not taken. Tying the copy's gate to a DC copy of the mirror's
gate, which removes the sink's feed-forward, raised the GBW at tt from 5.36 to 6.10 MHz in A1 and
from 2.45 to 3.28 MHz in A3, so the feed-forward is not the cause either. The phase margin is within
4.4 degrees for A1 and 28 to 43 degrees above the prediction for A3, so the hand model is far too
cautious for A3 and makes its capacitor 5.6 pF. A1's input device has 977 fF to 1085 fF
of Cgg in the bench's operating point (``a1.input_cgg_ff``) against 1214 fF to 1364 fF predicted,
because the tables hold the bulk at the source. The current at rest is 12% to 18% below the design
sum for A1, because the sinks run just below saturation, and the gate area is checked against the
netlist in ``tests/amp.rs``.

Each row is held on the schematic by its ``ROW/schematic`` item. The rows themselves stay on the
pending list until the amplifiers are laid out.

Loop-gain probe
---------------

``make study-gbw`` (``benches/study/gbw_probe.sp``) puts A1 in its loop through M3 (4.8/1 um, its
gate from the operating-point study's ideal servo), 650 fF at X besides A1's own input and
300 fF at Y, and breaks the loop at Y with Middlebrook's voltage and current injection. The same
deck probes a loop of known gain (1 mS into 100 kOhm and 1 pF) and compares it with its hand
value at 10 MHz; the two agree to 0.0%. The hand model for the crossover is an integrator at the
predicted GBW with the feedback pole of R3 and C_X, where C_X is the 650 fF and A1's predicted
input capacitance.

.. list-table::
   :header-rows: 1

   * - Corner
     - R3, kOhm
     - feedback pole, MHz
     - predicted crossover, MHz
     - probe, design
     - probe, Cc doubled
     - probe, Cc halved
     - loop phase margin, design
   * - tt
     - 4.97
     - 16.6
     - 6.54
     - 5.38 (0.82)
     - 3.66 (0.56)
     - 8.56 (1.31)
     - 53.8
   * - ss_hot
     - 5.98
     - 13.2
     - 5.53
     - 4.29 (0.77)
     - 2.98 (0.54)
     - 6.60 (1.19)
     - 54.2
   * - fs_cold
     - 4.59
     - 18.4
     - 6.92
     - 5.55 (0.80)
     - 3.68 (0.53)
     - 8.97 (1.30)
     - 55.1

The ratio to the prediction is in parentheses. The design lands within 30% at all three corners
and the doubled capacitor outside, but the halved capacitor lands inside at ss_hot (1.19) and
fs_cold (1.30, below 1.3 by 0.005), because the prediction sits about 20% high and the crossover
rises by only 1.6 times when the capacitor is halved. ``tests/gbw_probe.rs`` judges the runs.
``make test`` runs the probe and the tests, so CI holds the design and the doubled capacitor, and
the halved capacitor is a known miss (``tests/misses``). ``make study-gbw`` runs the probe and all
its tests, and fails on that miss. The study stays open on the pending list
(``unbuilt:study:gbw``), because the fourth plan reads A1's GBW a decade below the crossover. A first form of the hand model that
delayed half of the gm by the mirror's pole put the probe at 1.17 to 1.21 times the prediction,
and the doubled capacitor then landed inside instead.

Attempts
--------

The table gives the benches of three designs on their schematics, each at all five corners.
The first design's figures come from ``.ci/run`` on a clean clone of main at 25cbdc1
(2026-12-25), and the third's from the run at 974fb2b named above. The second design and the
other trials named in this note (the Miller capacitor, the copy tied to DC, the subtracted copy
and A1 asked for 20 MHz) were run with ``signoff sim --schematic`` on uncommitted copies of the
generator, and their netlists are not kept. The sink current of the first two designs was taken
with 100 mV of overdrive, before the bench moved to 200 mV.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure (A1)
     - 1: cascode mirror
     - 2: wide simple mirror
     - 3: with fold clamps (this note)
   * - GBW, MHz
     - 4.5 to 6.3
     - 3.8 to 5.7
     - 4.3 to 6.4
   * - sink current, uA
     - 10.6 to 14.5 (100 mV)
     - 14.1 to 17.2 (100 mV)
     - 27.7 to 31.7 (200 mV)
   * - offset sigma, mV
     - 0.856
     - 0.793
     - 0.642
   * - offset without mismatch, mV
     - 0.48 to 5.1
     - 0.23 to 0.40
     - 0.14 to 0.28
   * - current at rest, uA
     - 20.9 to 23.1
     - 21.1 to 23.4
     - 16.9 to 19.8

The first design had a low-voltage PMOS cascode mirror whose fixed cascode gate left saturation
near 2.5 times the branch's rest current, and whose output side ran short of headroom at sf_cold.
The second took the cascodes out and widened the mirror. The third added the fold clamps, cut the
branch current to 1 uA and raised the sink's gain to 8, so that the sink's largest current is
five times the branch's. A trial between the second and the third took part of the copy away
before the sink's diode; its rest current became a difference of two currents, and a mismatch
sample cut the sink off (an offset of 5.6 mV). On the third design, a Miller capacitor from the
output to node A in place of the capacitor to the fold node gave A1 -2.6 to 17.6 degrees, and
with an ideal 30 kOhm in series 55 to 72 degrees at 3.8 to 6.1 MHz, so the capacitor to the fold
node was kept.

Figures of the plan that are missed
-----------------------------------

- **GBW.** The loop opening budget wants A1 near 1 / (2 pi R3 C_X), 49 MHz with 5 kOhm and
  650 fF. The folded A1 reaches 4.3 to 6.4 MHz at 72 degrees, and in its loop 4.3 to 5.6 MHz at
  54 to 55 degrees. Three things hold it there. The mirror's gate carries the large mirror devices
  that the offset needs (pole near 1 MHz). A1's own input device puts 977 fF to 1085 fF on X, so
  that the loop's feedback pole is at 13 to 18 MHz, not 49 MHz. And the fold node carries the
  drain of the 620 um2 pair through a cascode of 1 uA. With A1 near 5 MHz its delay is about
  1 / (2 pi GBW) = 30 ns, far above the budget's 3.8 ns, so ``opening_error`` cannot be met with
  this A1. In trial runs of the first design A1 asked for 20 MHz measured 12 to 17 MHz at 64
  degrees alone, but only 19 to 26 degrees in its loop, because the feedback pole is near.
- **C_X.** A1's input device has about 1 pF of Cgg, against the 500 fF of the budget, because the
  offset sizes it to 620 um2 and its well is at VDD.
- **A3's capacitor.** 5.6 pF, about 2800 um2 of MIM, against the plan's 600 um2 for all of A3,
  because the hand model's margin for A3 is 28 to 43 degrees below its bench and its GBW half
  the bench's.

These are three attempts at A1. The GBW row stays printed as unmet with its best figure, and the
levers we see are a mirror outside the signal path, a smaller input pair with its well on the
source (which needs the mirror pole well above the GBW), and more branch current against the
current budget.
