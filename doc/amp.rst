A1 and A3
=========

A1 holds the summing node X at VBIAS through M3, and A3 is the follower of VBIAS meant for the
dump node D. A1 is an offset-stabilised composite of a fast main amplifier and a slow auxiliary
amplifier. A3 is the folded amplifier that the first A1 also was. Both are sized by
``raisize amp`` from the device tables in ``build/tables``:

.. code-block:: sh

   raisize amp --role a1 --gbw 16MHz --cl 600f --pm 60
   raisize amp --role a3 --gbw 1MHz --cl 1p --pm 60

Each run writes ``build/amp/amp_ROLE.spice`` and ``build/amp/amp_ROLE.predicted``, the figures of
the hand model at every corner as ``name = value`` lines. ``make amp`` runs both (``A1_GBW``
sets A1's GBW). A1 also takes ``--main-area`` (5 um2 to 100 um2 a device, 15 um2 by default).
The amplifiers are measured on their schematics. Their layout comes later.

Every figure of A1 below comes from ``signoff run signoff/schmitt.toml`` in ``.ci/run`` on a
clean clone of main at a47367f (2026-12-25), unless a section names another run.

A1, the composite
-----------------

Main amplifier
~~~~~~~~~~~~~~

The main amplifier is a folded PMOS pair of 15 um2 a device (6 fingers of 5/0.5 um) with 7.5 uA of
tail. It folds into NMOS sinks of 6.5 uA each and NMOS cascodes of 4/0.5 um, and a PMOS mirror of
1/0.5 um on the inverting side turns the pair's current into node A. Node A drives the PMOS
output device (8 fingers of 5/0.35 um), and a copy of the mirror's current drives the NMOS output
devices through their diode (6 devices of 2/0.35 um on one). The output stage is therefore
push-pull at rest. Each mirror branch carries 1.25 uA at rest, and the output 7.5 uA by design.
The Miller capacitor (``cap_mim_m3_1``, 538 fF) runs from Y to node A through a ``res_high_po``
of 8.9 kOhm, whose zero sits on the output pole at ss_hot and below it at the other corners.

The mirror path alone cannot sink much more than its rest current without a large input. It
steers the pair's current, so 25 uA into X needed about 70 mV between X and VBIAS. Two devices
take the rest of the sink current from node A, which has the amplifier's full gain:

- A sink booster. Two fingers of the source device sense node A against one NMOS unit (0.5 uA).
  Once the source falls below about a third of its rest current, the unit's deficit flows in a
  PMOS diode of 1/0.5 um, whose 16 copies feed the sink's diode. The sink then follows node A
  and not only the mirror's current.
- A boost device. A diode of 1/0.5 um on the output side's fold node is off at rest and takes
  the pair's excess once the output side's branch is empty. Four fingers of 4/0.5 um on its gate
  sink that excess from Y, about 16 times over.

Without the booster, 25 uA into X left X 35 mV to 87 mV above VBIAS in the range bench, and 22 mV
to 57 mV with a boost device of 10 fingers. With a booster of 6 copies the loop held X at tt and
ff_cold and missed by 30 mV to 40 mV at the other corners. With 16 copies it holds X within
0.02 mV at every corner (below). These trials ran the range bench with plain ngspice on
uncommitted builds of the generator.

Nulling pair, auxiliary amplifier and filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A PMOS nulling pair (2 fingers of 4/1 um, 3 uA of tail) sits on the two fold nodes in parallel
with the main pair. Its well is on its own common source, because with the well at VDD its tail
left saturation at sf_cold. It moves the main amplifier's offset over its tail current divided
by the main pair's gm, 42 mV to 55 mV either way by the hand model. That is above five sigma of
the main amplifier's offset with its mirror and sinks, 32 mV to 34 mV. The mirror of 0.5 um2 a
device gives most of it. ``raisize amp`` refuses a main pair whose nulling range falls below five
sigma at some corner and names the corner (5 um2 is refused at sf_cold). At ff and 125 C, on
either supply, the main amplifier's offset lies outside that range, the aux output rests at
ground, and A1 misses its offset, current, range, sink and injection rows there (and
``a1_windup_x_out`` on the low supply), in copies of its benches run at that crossing on the
netlists of 4ebe26b (2026-12-26, outside CI).

The auxiliary amplifier reads X_F against VBIAS with a PMOS pair of 25 fingers of 10/8 um (2000 um2
a device) on NMOS loads of 18 fingers of 4/20 um (1440 um2), with one long PMOS of 0.42/20 um as its
tail (about 15 nA). A second stage, a copy of a load fed by half the tail's current, drives the
nulling pair, and a ``cap_mim_m3_1`` of 12 pF across it makes the aux an integrator. The second
stage's gate, a copy of a load, puts 4.7 pF on the first stage's output, which with the stage's 0.25
uS makes a second pole near 8.5 kHz. With 3 pF the aux crossed near 6 kHz and rang for about 600 us
after a 20 mV step (a trial with plain ngspice), so the capacitor is 12 pF, which brings the
crossover to 1.0 kHz to 1.5 kHz by the hand model. The second stage balances with its input at the
loads' diode voltage, so it adds no offset of its own. The loads are long, so that their gates sit
high enough to keep that stage out of the linear region at ss_hot. The filter from X to X_F is a
``res_xhigh_po`` of 0.35/40.7 um, 300 kOhm at tt, about a quarter of the length of a
``res_high_po``.

The loads sit in weak inversion as the pair does, so their gm is near the pair's and they take a
share of the offset near the pair's, not the 13% of the offset budget. The hand model splits the
0.45 mV of the budget between the pair and the loads in the proportion of their coefficients,
which needs the least area. That gives 2000 um2 for each pair device and 1440 um2 for each load,
against the plan's 1,700 um2 with its loads.

Clamp
~~~~~

The clamp from Y to X is a diode-connected ``nfet_01v8_lvt`` of 2/1 um in A1's netlist, drain and
gate on Y and source on X. It takes the current that M3 cannot carry into X once Y rises. A1's
netlist was the simpler home, because the M3 cell is not built yet.

.. list-table:: Ports of A1
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - inp
     - input
     - VBIAS
   * - inn
     - input
     - X, the main amplifier's input, the filter's start and the clamp's source
   * - xf
     - output
     - X_F, the filter's end, which the aux reads
   * - out
     - output
     - Y
   * - ibias
     - input
     - 0.5 uA into the pin, into an NMOS diode
   * - vdd, vss
     - supply
     -

Sizes
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Part
     - A1
   * - main pair, each
     - 6 x 5/0.5 um (15 um2), 7.5 uA of tail in 15 PMOS units of 1/2 um
   * - fold sinks, each
     - 13 NMOS units of 2/8 um, 6.5 uA
   * - cascodes, mirror and copy
     - 4/0.5 um, 1/0.5 um and 1/0.5 um, 1.25 uA a branch at rest
   * - output
     - 8 x 5/0.35 um source, 6 x 2/0.35 um sink on a 2/0.35 um diode
   * - sink booster
     - 2 x 5/0.35 um sense device, 1/0.5 um PMOS diode with 16 copies
   * - boost device
     - 4 x 4/0.5 um on a 1/0.5 um fold diode
   * - Miller capacitor and resistor
     - 538 fF (16.395 um square), 8.9 kOhm (``res_high_po`` 0.35/8.005 um)
   * - nulling pair
     - 2 x 4/1 um a device, 3 uA of tail, well on its common source
   * - aux pair and loads
     - 25 x 10/8 um (2000 um2) and 18 x 4/20 um (1440 um2) a device, about 15 nA of tail
   * - aux second stage and capacitor
     - a copy of a load on two 0.42/20 um PMOS in series, 12 pF (77.46 um square)
   * - filter
     - 300 kOhm (``res_xhigh_po`` 0.35/40.695 um)
   * - clamp
     - 2/1 um
   * - gate area
     - 8952 um2, of which the aux pair, loads and second stage take 8320 um2
   * - current at rest, by design
     - 23.8 uA

The pair, loads and second stage of the aux are 93% of A1's gate area, against the plan's
5,400 um2 for the whole composite, and the two MIM capacitors take another 6,270 um2 of met3 and
met4 that can sit above them. Area is the block's third figure, so the aux's split is a lever
for the block's area row.

Figures per corner
~~~~~~~~~~~~~~~~~~

The benches are ``benches/amp_a1.sp`` (A1 alone, its loop closed at DC by an inductor, 600 fF and
M3's drain at Y), ``amp_a1_offset.sp`` (a follower of VBIAS), ``amp_a1_range.sp`` (DC, in its
loop with M3 at the constant-R3 gate), ``amp_a1_inject.sp``, ``amp_a1_loop.sp`` (a Middlebrook
probe at Y in its loop with 386.5 fF at X) and ``amp_a1_windup.sp`` (a transient of the same
loop). VBIAS is the stack of today in every bench.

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
     - 20.8
     - 14.6
     - 24.2
     - 18.2
     - 20.1
   * - predicted GBW, MHz
     -
     - 18.1
     - 16.0
     - 20.3
     - 20.9
     - 20.1
   * - phase margin, degrees
     - at least 60
     - 77.2
     - 97.1
     - 65.7
     - 82.1
     - 73.4
   * - predicted phase margin
     -
     - 80.8
     - 74.5
     - 85.4
     - 85.7
     - 85.0
   * - predicted p2, MHz
     -
     - 75.6
     - 62.9
     - 86.9
     - 87.9
     - 85.9
   * - source current, uA
     - at least 25
     - 2042
     - 1229
     - 3341
     - 969
     - 1824
   * - sink current, uA
     - at least 25
     - 106
     - 69.2
     - 123
     - 90.2
     - 99.1
   * - current at rest, uA
     - at most 26
     - 23.1
     - 25.1
     - 22.6
     - 25.2
     - 22.2
   * - offset without mismatch, mV
     - within 0.5
     - -0.014
     - -0.047
     - -0.011
     - -0.007
     - -0.018
   * - main pair's Cgg, fF
     -
     - 29.8
     - 34.3
     - 27.0
     - 28.6
     - 28.7
   * - loop phase margin, no current through M3, degrees
     - at least 40
     - 65.7
     - 82.9
     - 52.1
     - 66.9
     - 58.5
   * - loop crossover, MHz
     -
     - 15.0
     - 10.9
     - 18.3
     - 14.8
     - 15.6
   * - loop gain times f a decade below, MHz
     -
     - 12.6
     - 8.5
     - 17.0
     - 13.9
     - 14.1
   * - X - VBIAS, 25 uA into X, mV
     - within 5
     - -0.013
     - 0.005
     - -0.011
     - -0.006
     - -0.017
   * - X - VBIAS, 25 uA out of X, mV
     - within 5
     - -0.015
     - -0.054
     - -0.012
     - -0.008
     - -0.020
   * - 5 mV at the X pin over the move of X
     - 0.98 to 1.02
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000

The source current is the output device wide open against Y held at VDD/2, and the bench prints
it as it is (``as_printed``), above 1000 uA. The current at rest comes within 0.8 uA of the row at
sf_cold and ss_hot. At sf_cold the tail runs short of headroom and the branches carry 1.6 times
their design current. The dc gain is 103 dB to 133 dB, read at 10 mHz, below the aux's
crossover.

Each row holds the schematic through its ``ROW/schematic`` item, and the rows stay on the pending
list until A1 is laid out. ``a1_gbw`` is missed at every corner (attempts below).

Offset
~~~~~~

The composite's offset is the aux's. Under the sign-off's 40 fixed seeds at tt its sigma is 0.349
mV, and under 200 seeds of another draw 0.373 mV (``make study-a1-offset``, outside CI, on the tree
of a47367f). The hand model with the loads gives 0.444 mV, against the row's 0.75 mV. Both draws
land below the model by 16% to 21%, as the first A1's did (0.642 mV and 0.814 mV against 0.746 mV).
In the 200 seeds the aux output stayed between 200 mV and 293 mV, so the nulling pair was never at
the end of its range. The offset without mismatch is 7 uV to 47 uV.

Range
~~~~~

With 25 uA forced into X, the loop holds X within 0.02 mV of VBIAS at every corner, and Y falls
to 57.7 mV (fs_cold) to 139.6 mV (ff_cold). With 25 uA drawn out of X, X stays within 0.054 mV
and the clamp carries 3.7 uA (ss_hot) to 8.7 uA (sf_cold) of it, with Y at 782 mV to 878 mV. At
rest, with IREF drawn out of X by the enabled alpha divider so that Y sits R3 * IREF above X, the
clamp leaks 81.7 pA at ss_hot and at most 1 pA at the other corners.

X - Y with 25 uA into X is 89.7 mV (tt), 109.1 mV (ss_hot), 74.5 mV (ff_cold), 79.1 mV (sf_cold)
and 79.3 mV (fs_cold). With 50 mV for A1's sink, VBIAS_MIN is 124.5 mV to 159.1 mV by these
figures, and the stack of today gives 7.7 mV (fs_cold) to 89.6 mV (ff_cold) above it, 17.7 mV at
ss_hot and 25.1 mV at sf_cold. The stack is thus above VBIAS_MIN at every corner, but with less
than the plan's 40 mV at fs_cold, ss_hot and sf_cold. The bias-circuit work re-sizes it.

Loop
~~~~

With no current through M3, A1 keeps 52.1 degrees (ff_cold) to 82.9 degrees (ss_hot) inside its
loop, against the row's 40. With current forced into X the margin falls below 40 degrees at
sf_cold (15 uA) and ff_cold (25 uA), although the loop stays stable (a copy of the loop bench on
the netlists of 4ebe26b, 2026-12-26, outside CI).
The plan's table of three poles, with the probe's GBW reading (12.6 MHz), the predicted p2
(75.6 MHz), R3 (4.962 kOhm) and C_X of 386.5 fF plus the main pair's Cgg (416 fF) gives
71.5 degrees at tt against 65.7 degrees measured, and a crossover of 12.2 MHz against 15.0 MHz.
``tests/predicted.rs`` holds that comparison within 10 degrees, and checks the three-pole sum on
three rows of the plan's table to 0.15 degrees.

The GBW read in the loop (8.5 MHz to 17.0 MHz) is 0.58 to 0.77 of the open-loop bench's unity
crossing, because that crossing sits above the nulling zero, which lifts the gain there. The
open-loop gain at 1 MHz gives about the loop's figure (8.9 MHz at ss_hot and 13.1 MHz at tt, in a
trial with plain ngspice).

Wind-up and recovery
~~~~~~~~~~~~~~~~~~~~

The wind-up bench drives 25 uA into X, or out of it, for 1 us with 10 ns edges, and reads X_F and
X against VBIAS before and 2 us after.

.. list-table::
   :header-rows: 1

   * - Figure, mV
     - Row
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_cold
   * - change of X_F - VBIAS, into X
     - within 0.1
     - 0.122
     - 1.300
     - 0.029
     - 0.726
     - 0.345
   * - change of X_F - VBIAS, out of X
     - within 0.1
     - 1.499
     - 2.043
     - 1.075
     - 1.093
     - 2.059
   * - change of X - VBIAS, into X
     - within 0.1
     - 0.059
     - 0.145
     - 0.040
     - 0.127
     - 0.102
   * - change of X - VBIAS, out of X
     - within 0.1
     - 0.021
     - -0.004
     - 0.045
     - -0.001
     - 0.063
   * - largest X - VBIAS during 25 uA in
     -
     - 297
     - 283
     - 268
     - 581
     - 362

The first three rows are missed at some corner, and they stay on the pending list with these
figures. The fourth is met.
The main amplifier cannot follow a 25 uA step of 10 ns on 386.5 fF. X runs 268 mV to 581 mV away
before the output turns, and at release it swings the other way by 96 mV to 142 mV. The filter
keeps a microsecond-scale tail of those swings, so 2 us after the step X_F still sits 1 mV to
2 mV away from X, and the X_F figures mostly show the filter. The X figures show what the aux has
moved. Its output steps by 0.08 mV to 0.35 mV. With the aux capacitor at 3 pF, 6 pF and 12 pF
the step changed by less than 15%, so most of it is not the aux integrating X_F but the X swing
coupling into its output, the nulling pair's gate, through the fold node and the Miller
capacitor. The levers are a slower edge, which the plan does not fix, a sink booster that turns
within nanoseconds, and a guard of the aux output during an excursion, which is the plan's next
lever for R29 as well.

Loop-gain probe
~~~~~~~~~~~~~~~

``make study-gbw`` (``benches/study/gbw_probe.sp``) runs the composite in the loop of the loop
bench, at tt, ss_hot and fs_cold, on the design and on copies with the Miller capacitor doubled and
halved, and reads A1's GBW as the loop gain times frequency a decade below the crossover. The
reading is flat from about 200 kHz to 2.5 MHz. The probe's check loop agrees with its hand value to
0.0%. ``tests/gbw_probe.rs`` judges the runs. The figures come from ``make study-gbw`` in
``.ci/run`` at a47367f.

.. list-table::
   :header-rows: 1

   * - Corner
     - predicted GBW, MHz
     - design
     - Cc doubled
     - Cc halved
     - crossover, design, MHz
   * - tt
     - 18.09
     - 12.60 (0.70)
     - 6.46 (0.36)
     - 24.23 (1.34)
     - 15.03
   * - ss_hot
     - 16.01
     - 8.48 (0.53)
     - 4.39 (0.27)
     - 15.98 (1.00)
     - 10.91
   * - fs_cold
     - 20.14
     - 14.05 (0.70)
     - 7.18 (0.36)
     - 27.09 (1.35)
     - 15.60

The ratio to the prediction is in parentheses. The reading moves 0.52 and 1.9 times with the
capacitor, so the probe reads what the capacitor sets. The prediction misses it by 30% to 47%,
so the design lands outside 30% at every corner and the halved copy lands inside at ss_hot. Both
are listed misses (``the_design_lands_within_30_percent_of_the_prediction`` and
``a_halved_capacitor_lands_outside_30_percent``), and ``unbuilt:study:gbw`` stays open. The pair's
gm is as the tables give it (63.5 uS at tt). Less of it reaches the capacitor. The fold node
loses part of the signal to the pair's own conductance at L = 0.5 um and to the nulling pair,
against a cascode of 1.25 uA, and the mirror's output device sits at \|VDS\| of 0.18 V to 0.24 V,
where it passes 70% to 81% of its side's signal (operating points read in a trial with plain
ngspice). At ss_hot both losses are largest. In its loop
the crossover (10.9 MHz to 15.6 MHz) lies above the GBW reading, because the nulling zero lifts
the gain near the crossover, the reverse of the 20% to 90% understatement that the plan found
with an ideal A1.

Epsilon study
~~~~~~~~~~~~~

``make study-epsilon`` runs the composite in place of A1 of the day (``doc/epsilon.rst``) with 600
fF at Y, on the tree of a47367f in ``.ci/run``. On the chosen divider it switches once each way on
the slow ramp, where A1 of the day switched 124 to 282 times. Its opening error at 1 MHz is:

.. list-table::
   :header-rows: 1

   * - Corner
     - rising, %
     - falling, %
     - equation (10) at the probe's GBW, %
     - slow-ramp trips, uA
   * - tt
     - 7.00
     - 12.25
     - 5.27
     - +10.73, -9.32
   * - ss_hot
     - 5.91
     - 18.98
     - 7.65
     - +11.30, -8.71
   * - fs_cold
     - 5.07
     - 10.86
     - 4.73
     - +10.82, -9.26

The budget gives A1 5.5 ns, or 2.3%, at ss_hot. Equation (10) at the model's 16 MHz is already
4.1% there, and at the probe's 8.7 MHz 7.7%. The falling edge at ss_hot is 19.0%. Above 1 MHz
(ss_hot) and 2 MHz (tt and fs_cold) the edges are refused, with no switching in a half-period or
two. X leaves VBIAS at the peaks by 18 mV to 26 mV at the low peak and up to 92 mV at the high
peak at ss_hot, because at 1 MHz the output reaches neither the clamp's turn-on (Y stays below
0.41 V) nor the booster's full sink in time. The DC range bench holds X within 0.06 mV at the same
currents.

The slow-ramp trips sit 0.68 uA to 1.30 uA beyond IREF. The op solves the aux with A1 sourcing
IREF into M3 at rest, and at the trip A1's output carries nothing. With the aux held, the main
amplifier alone lets X move 1.5 mV (tt), 3.7 mV (ss_hot) and 0.85 mV (ff_cold) for those 10 uA,
which over R3 is 0.3 uA to 0.6 uA of trip shift (a trial with the nulling pair's gate held at its
operating point, with plain ngspice on the design of this note). No CI transient is long enough
for the aux to follow, so the block's slow-ramp bench will see this shift. It is far above the
trip budget's 0.10 LSB for A1 and A2. The shift is node A's own resistance, because the mirror's
output device works at low \|VDS\|. In a trial, a cascode diode of 0.42/16 um and a source device
of 4 x 5/0.5 um roughly halved it (1.1, 1.8 and 0.8 mV), raised the open-loop GBW to 19.3 MHz to
29.8 MHz with 65 degrees or more and kept 60 degrees inside the loop, but took 25.9 uA at rest at
sf_cold, too close to the row to take.

Aux under a signal
~~~~~~~~~~~~~~~~~~

Under the 1 MHz sine of the opening row (Xi = 1.2, a = b = 7, on the chosen divider) the aux
integrates the mean of X_F, not its value at the trips. The plan's study scales the aux capacitor
down until its loop settles within the transient. That cannot work here. The aux's second pole
(8.5 kHz) stays where it is, so a smaller capacitor pushes the crossover past it, and in trials
the aux oscillated from a tenth of the capacitor down. ``make study-aux-signal``
(``benches/study/aux_signal``) therefore finds the settled state directly. It holds the aux at
its operating point (the capacitor a thousand times larger), puts a shift in series with the aux's
VBIAS input, and searches the shift until the mean of X_F - VBIAS over the last two of eight
periods is within 0.05 mV of zero. The trips of that run are those of a settled aux, and the run
at no shift gives those of the aux at rest. The figures come from ``make study-aux-signal`` on
the tree of 8ccc800, outside CI, 5 min 20 s with two runs at a time.

.. list-table:: Trips under the 1 MHz sine, uA
   :header-rows: 1

   * - Corner
     - aux at rest, rising and falling
     - mean of X - VBIAS, mV
     - shift that settles the aux, mV
     - aux settled, rising and falling
     - settled less rest, LSB
   * - sf_cold
     - 11.349, -10.556
     - 4.21
     - -3.87
     - 10.720, -11.209
     - -0.503, -0.522
   * - fs_cold
     - 11.384, -10.289
     - 4.83
     - -4.03
     - 10.770, -11.083
     - -0.491, -0.635

The plan holds the difference within 0.05 LSB, and it is about ten times that at both corners.
Every run switches exactly once each way a period. Under the sine X sits 4.2 mV to 4.8 mV above
VBIAS on average, because A1 does not hold X at the sine's peaks (see the epsilon study above),
and Y falls to 48 mV to 89 mV at the positive peak. A settled aux moves
X down by that mean, and both trips move by about 0.16 uA per mV, so the window shifts by about
0.63 uA and keeps its width. The held aux still drifts by 0.6 mV to 0.9 mV at its output over a
run, which moves the trips by at most 13 nA between the two periods read.

The plan's next lever is to switch the aux's tail off while A1's output is near a rail. It was
not tried in a run. The filter gives X_F a time constant of a few microseconds (X_F - X decayed
with about 1 us in the wind-up bench, which puts the aux's input near 3 pF), so over a 1 us
period X_F carries the mean of X and not its peaks, and a gate on the aux's tail near the rails
would remove little of that mean. The lever that reaches the cause is an A1 that holds X at the
peaks, the same sink speed that the wind-up and epsilon figures ask for.

Attempts at the GBW
~~~~~~~~~~~~~~~~~~~

``a1_gbw`` asks 49 MHz. The plan's feasibility study reached 29 MHz (ss_hot) to 43 MHz (ff_cold)
within 23 uA and needed 42 uA for 49 MHz. These are the attempts with the composite, all on its
schematic at the five corners. The first two ran with plain ngspice on uncommitted variants of
the generator and of a hand-written composite, and their decks are not kept.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - GBW and margin, open loop into 0.6 pF
     - Why it was left
   * - 1: mirror ratio 7, 1.75 uA a branch, Cc 0.33 pF, a 30 kOhm nulling resistor
     - 24.7 MHz to 30.8 MHz, 58.2 to 68.1 degrees
     - The resistor put the zero far below the output pole, so the gain crossed one on the zero's
       shelf; 58.2 degrees at ff_cold and 25.9 uA at ss_hot
   * - 2: mirror ratio 9, 1.25 uA a branch, Cc 0.4 pF, 10 kOhm
     - 27.2 MHz to 32.2 MHz, 63.5 to 78.0 degrees
     - 26.2 uA at rest at fs_cold, over the row, and a nulling tail of 1.5 uA, below five sigma of
       the main amplifier
   * - 3: this note, mirror ratio 6, Cc 538 fF, 8.9 kOhm, sink booster
     - 14.6 MHz to 24.2 MHz, 65.7 to 97.1 degrees
     - Kept. On its schematic it meets A1's other rows except the wind-up rows at the five
       corners

Three attempts miss the row, so it stays on the pending list with the best figure of the kept
design, 14.6 MHz at ss_hot. The output pole is the limit. At 7.5 uA the two output devices give
about 250 uS, which puts the pole near 63 MHz to 88 MHz into 0.6 pF, and the branch currents move
by up to 70% over the corners, because each is the fold sink's current less half the tail's, two
mirrors of different type. At ff_cold the mirror carries its least and the margin is lowest. The
levers are the beta reference branch at IREF/2, which frees 5 uA, and branch currents taken from
one mirror, so that the margin at ff_cold no longer sets the capacitor for every corner.

A3 and the first A1
-------------------

A3 is the folded amplifier below. The first A1 was the same circuit at other currents, with an
input pair sized for the offset row. The composite replaced it, and its figures below stand as
the record of the first three attempts at ``a1_gbw``. They come from ``signoff run
signoff/schmitt.toml`` in ``.ci/run`` on a clean clone of main at 974fb2b (2026-12-25), and the
loop-gain figures from ``make study-gbw`` on the tree of the same commit, outside CI.

A3 does not hold D at VBIAS once the ladders carry IREF into or out of D. Its phase margin below
is read at the first unity crossing, with no DC load on D and the loop broken at A3's input by an
inductor, which also takes A3's own input capacitance off D. A3's loop gain has a resonance above
the crossover that crosses unity again at ff_cold with no DC load, and at every corner once D
carries the ladders' current, so the follower oscillates while it sources IREF. The sink path is
a copy of the mirror's current, so A3 sinks more than its rest current only with a large input.
While it sinks IREF, D therefore stands far above VBIAS. ``a3_sink_current`` holds as its row
defines it, with 200 mV of overdrive. With the landed A1, A3, divider and M3, ideal references and
an ideal comparator, D stands above VBIAS at the DC rising trips and puts them outside the trip
row. At ff and 125 C A3's offset without mismatch falls outside its row as well. These cases ran
on the netlists of 4ebe26b (2026-12-26, outside CI), in copies of the project's benches and in
decks that are not kept.

Circuit
~~~~~~~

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
~~~~~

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
~~~~~~~~~~~~~~~~~~

The benches are ``benches/amp_a1.sp``, ``benches/amp_a3.sp`` and their offset benches. The
open-loop gain is taken with the loop closed at DC by an inductor, VBIAS from the chosen stack
with 5 pF on it, and 300 fF at Y for A1 or 1 pF at D for A3. The output current is taken with the
input overdriven by 200 mV, which steers the whole tail (at 100 mV the off side kept about
1 uA). A1's output is held at VDD/2 when sourcing and at 0.1 V when sinking, and A3's at a copy
of VBIAS. The offset benches run each amplifier as a follower of VBIAS.

.. list-table:: The first A1 on its schematic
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
   * - phase margin at the first crossing, no DC load on D, degrees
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

Each kind of predicted figure is compared with a second simulation by ``tests/predicted.rs``, which
reads the benches of the sign-off run and the predicted files after ``make test`` has made them. The
GBW must lie within 30% of the prediction, the phase margin within 10 degrees, the offset sigma of
40 seeds within 30%, and A1's input Cgg within 30% at every corner. A1 meets all four. The GBW is
0.72 to 0.86 of the prediction for A1, but 1.7 to 2.2 times the prediction for A3, so for A3 the
hand model is off by about a factor of 2, and the cause is not settled. A3's GBW and phase margin
are therefore known misses (``tests/misses``). The compensation current reaches node A only through
the cascode of the output side, whose gm at tt is 20.6 uS in A1 and 10.2 uS in A3, a quarter of the
pair's 81.8 uS and 41.6 uS, so above gm_c / (2 pi Cc) (1.8 MHz in A1, 0.3 MHz in A3) the capacitor
may no longer act as an integrator. A three-node model of the output side with the operating point's
gm and gds did not reproduce either bench (it put both crossovers near 100 MHz), so it was not
taken. Tying the copy's gate to a DC copy of the mirror's gate, which removes the sink's feed-
forward, raised the GBW at tt from 5.36 to 6.10 MHz in A1 and from 2.45 to 3.28 MHz in A3, so the
feed-forward is not the cause either. The phase margin is within 4.4 degrees for A1 and 28 to 43
degrees above the prediction for A3, so at the first crossing the hand model is far too cautious
for A3 and makes its capacitor 5.6 pF. A1's input device has 977 fF to 1085 fF of Cgg in the
bench's operating point (``a1.input_cgg_ff``) against 1214 fF to 1364 fF predicted, because the
tables hold the bulk at the source. The current at rest is 12% to 18% below the design sum for
A1, because the sinks run just below saturation, and the gate area is checked against the netlist
in ``tests/amp.rs``.

Each row is held on the schematic by its ``ROW/schematic`` item. The rows themselves stay on the
pending list until the amplifiers are laid out.

Loop-gain probe
~~~~~~~~~~~~~~~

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

The ratio to the prediction is in parentheses. The design lands within 30% at all three corners and
the doubled capacitor outside, but the halved capacitor lands inside at ss_hot (1.19) and fs_cold
(1.30, below 1.3 by 0.005), because the prediction sits about 20% high and the crossover rises by
only 1.6 times when the capacitor is halved. ``tests/gbw_probe.rs`` judges the runs. ``make test``
runs the probe and the tests, so CI holds the design and the doubled capacitor, and the halved
capacitor is a known miss (``tests/misses``). ``make study-gbw`` runs the probe and all its tests,
and fails on that miss. The study stays open on the pending list (``unbuilt:study:gbw``), because
the fourth plan reads A1's GBW a decade below the crossover. A first form of the hand model that
delayed half of the gm by the mirror's pole put the probe at 1.17 to 1.21 times the prediction, and
the doubled capacitor then landed inside instead.

Attempts with the first A1
~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Figures that the first A1 missed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
