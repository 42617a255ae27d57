A1 and A3
=========

A1 holds the summing node X at VBIAS through M3, and A3 holds the dump node D at VBIAS as a
follower. Both are the same circuit at different currents, sized by ``raisize amp`` from the
device tables in ``build/tables``:

.. code-block:: sh

   raisize amp --role a1 --gbw 6MHz --cl 300f --pm 60
   raisize amp --role a3 --gbw 1.5MHz --cl 1p --pm 60

Each run writes ``build/amp/amp_ROLE.spice`` and ``build/amp/amp_ROLE.predicted``, the figures of
the hand model at every corner as ``name = value`` lines. ``make amp`` runs both. The
amplifiers are measured on their schematics; their layout comes later.

Every figure below comes from ``signoff run signoff/schmitt.toml`` in the CI run of 2026-12-25
(folder ``/work/ci11``, the commit that added this note), unless another run is named.

Circuit
-------

The PMOS input pair folds into NMOS sinks and NMOS cascodes. A low-voltage PMOS cascode mirror on
the inverting side turns the pair's current into the high-impedance node A, which drives the PMOS
output device. The mirror's gate also drives a cascoded copy of the inverting side's branch
current into an NMOS diode, whose mirror is the output's sink device. When the input moves so
that the source device turns off, the sink device turns on, so the output stage is push-pull. The
compensation capacitor is a ``cap_mim_m3_1`` from the output to the fold node of the output side.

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
(a 1.25 um PMOS against a 10 um one copied 5 uA in place of 8 uA in the first trial). The NMOS
unit is 1/8 um and the PMOS bias unit 1/2 um, each at 0.5 uA.

We departed from the plan in one point. The input pair's wells are tied to VDD, not to the pair's
common source. With the wells on the source, the gate-to-well capacitance of the large pair sits
on the common source, which then stops following the input above a few MHz. The inverting side's
signal must then pass the mirror, whose pole is near 2 MHz. In the prototype decks the first
stage's transconductance lost most of its phase by 5 MHz with the wells on the source, and kept
most of it with the wells at VDD. The cost is the body effect on the pair and a lower VBIAS_MAX, 275 mV
at sf_cold against VBIAS of 154 mV (``doc/operating_point.rst``), so the window still has 121 mV.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Device
     - A1
     - A3
   * - input pair, each
     - 48 x 10/1 um (480 um2)
     - 27 x 10/1 um (270 um2)
   * - tail
     - 16 PMOS units, 8 uA
     - 8 units, 4 uA
   * - sinks, each
     - 12 NMOS units, 6 uA
     - 6 units, 3 uA
   * - cascode branches at rest
     - 2 uA
     - 1 uA
   * - mirror, each side
     - 2 x 4/8 um
     - 1 x 4/8 um
   * - output source device
     - 4 x 5/0.5 um
     - 2 x 4/0.5 um
   * - output sink device
     - 5 x 12/0.5 um on a 12/0.5 um diode
     - 4 x 6/0.5 um on a 6/0.5 um diode
   * - compensation
     - 1827 fF (30.22 um square)
     - 3679 fF
   * - gate area
     - 1478 um2
     - 811 um2
   * - current at rest, by design
     - 26.0 uA
     - 13.0 uA

The input pair is sized from the offset. The sinks and the mirror add their current mismatch,
divided by the pair's gm, and the pair takes what is left of the role's limit (0.75 mV for A1,
1.0 mV for A3). With the tables' 11.58 mV um for ``pfet_01v8_lvt`` the loads alone spread A1's
offset by 0.93 mV in the first trial and by about 0.7 mV as built, more than half the variance.
In that case raisize sizes the pair to the limit alone (2 x (11.58 / 0.75)^2 = 477 um2, 48 fingers) and the
prediction shows the total above the limit. The plan's 420 um2 assumed the kit's 10.89 mV um and
no load share.

The compensation capacitor is set by the lowest gm of the pair over the corners, so the
predicted GBW is at least the asked one at every corner. The phase margin of the hand model is
90 degrees less the output pole (gm of the source device over the load) and the mirror's pole
with its zero at twice its frequency. The fold node is left out, because counting its pole put
the margin about 30 degrees below the open-loop bench. raisize refuses a GBW, load or phase
margin that the model cannot meet at some corner, and names the corner.

Figures per corner
------------------

The benches are ``benches/amp_a1.sp``, ``benches/amp_a3.sp`` and their offset benches. The
open-loop gain is taken with the loop closed at DC by an inductor, VBIAS from the chosen stack
with 5 pF on it, and 300 fF at Y for A1 or 1 pF at D for A3. The output current is taken with the
input overdriven by 100 mV: A1's output is held at VDD/2 when sourcing and at 0.1 V when sinking,
and A3's at a copy of VBIAS.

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
     - 5.39
     - 4.51
     - 6.30
     - 5.46
     - 5.48
   * - predicted GBW, MHz
     -
     - 6.98
     - 6.00
     - 7.43
     - 7.69
     - 7.38
   * - phase margin, degrees
     - at least 60
     - 77.2
     - 78.3
     - 76.2
     - 85.7
     - 76.6
   * - predicted phase margin
     -
     - 70.0
     - 69.9
     - 70.1
     - 68.8
     - 70.6
   * - source current, uA
     - at least 25
     - 612
     - 381
     - 1050
     - 229
     - 565
   * - sink current, uA
     - at least 25
     - 14.1
     - 14.5
     - 13.0
     - 10.6
     - 12.9
   * - current at rest, uA
     - at most 26
     - 22.1
     - 23.1
     - 21.1
     - 21.2
     - 20.9
   * - offset without mismatch, mV
     - within 0.5
     - 0.53
     - 1.18
     - 0.48
     - 5.12
     - 0.60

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
     - at least 1.5
     - 2.24
     - 1.90
     - 2.52
     - 1.56
     - 2.14
   * - phase margin, degrees
     - at least 60
     - 97.5
     - 99.9
     - 94.9
     - 106.2
     - 96.1
   * - source current, uA
     - at least 10
     - 277
     - 175
     - 472
     - 103
     - 258
   * - sink current, uA
     - at least 10
     - 6.05
     - 6.26
     - 5.65
     - 4.49
     - 5.33
   * - current at rest, uA
     - at most 13
     - 11.3
     - 11.7
     - 10.8
     - 10.7
     - 10.7

Under 40 fixed seeds at tt the offset's sigma is 0.856 mV for A1 (row: 0.75 mV) and 1.478 mV for
A3 (row: 1.0 mV). The hand model predicts 1.045 mV and 1.427 mV, 22% above and 3% below.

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
input capacitance. The study ran outside CI, on the tree of this note:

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
     - 4.98
     - 19.4
     - 6.60
     - 5.34 (0.81)
     - 3.41 (0.52)
     - 8.65 (1.31)
     - 61.5
   * - ss_hot
     - 6.02
     - 15.4
     - 5.64
     - 4.45 (0.79)
     - 2.86 (0.51)
     - 7.15 (1.27)
     - 61.6
   * - fs_cold
     - 4.61
     - 21.4
     - 7.01
     - 5.43 (0.77)
     - 3.42 (0.49)
     - 8.87 (1.27)
     - 61.9

The ratio to the prediction is in parentheses. The design lands within 30% at all three corners
and the doubled capacitor outside, but the halved capacitor lands inside at ss_hot and fs_cold,
because the crossover rises by only 1.6 times when the capacitor is halved: the feedback pole and
the mirror's pole take part. ``make study-gbw`` therefore fails, and this stays open on the
pending list (``unbuilt:study:gbw``). An earlier form of the hand model that delayed half of the
gm by the mirror's pole put the probe at 1.17 to 1.21 times the prediction, and the doubled
capacitor then landed inside instead.

Figures of the plan that are missed
-----------------------------------

- **GBW.** The loop opening budget wants A1 near 1 / (2 pi R3 C_X), 49 MHz. The folded A1 reaches
  4.5 to 6.3 MHz at 60 degrees. Two poles hold it there. The mirror's gate carries the large,
  long mirror devices that the offset needs (pole near 2 MHz), and the fold node carries the
  drain of the 480 um2 pair through a cascode of 2 uA (hand estimate 19 to 29 MHz). With A1 at
  5 MHz its delay is about 1 / (2 pi GBW) = 30 ns, far above the budget's 3.8 ns, so
  ``opening_error`` cannot be met with this A1.
- **C_X.** A1's input device has 943 fF to 1069 fF of Cgg, against the 500 fF of the budget,
  because the offset sizes it to 480 um2 and its well is at VDD.
- **Offset.** 0.856 mV against 0.75 mV for A1, and 1.478 mV against 1.0 mV for A3. The sinks and
  the mirror carry at least half the pair's current, and their share falls only with their
  length. At L = 8 um, the longest tabulated, they add about 0.5 mV to A1.
- **Systematic offset.** 0.48 mV to 5.1 mV, largest at sf_cold. There node A sat near 0.37 V in
  the prototype, and the output side's cascodes run short of headroom. A1 and A3 share the circuit and their
  systematic offsets agree within 0.5 mV at every corner, so X against D stays within the trip
  budget's 1 mV, but A1's own offset moves the trip points by up to 1 LSB at sf_cold.
- **Sink current.** 10.6 to 14.5 uA for A1 against 25 uA, and 4.5 to 6.3 uA for A3 against IREF.
  The design allows five times the 6 uA of a sink, but the low-voltage cascode mirror with its
  fixed cascode gate leaves saturation near 2.5 times its rest current, and so does the copy.

These are the first attempt at A1 and A3. The rows stay printed as unmet with these figures, and
the levers we see are a mirror outside the signal path, a larger branch current against the
current budget, and cascode gates that follow the branch current.
