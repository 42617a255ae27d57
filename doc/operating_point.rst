Operating point with a constant R3
==================================

The block runs from a VBIAS stack whose top device saturates, so that VBIAS follows the devices
and not the feed, and from an M3 whose gate is set by a servo that holds a replica of M3 to a
``res_high_po`` resistor. R3 then follows the resistor over the corners, and VBIAS sits inside
the window that A1's output and the PMOS input pairs leave it. This note gives the chosen point,
the studies behind it and the rows that they put at risk.

Every study figure below comes from ``make study-op`` (``benches/study/operating_point``, which
runs ``operating_point.sp``, ``reference.sp`` and ``tradeoff.sp`` at every corner of
``build/tables``), run on 2026-12-25 on the tree that this note was committed with. The run
writes ``build/study/operating_point/figures.txt``, one line a corner and figure, and the figure
names are given in the tables. The corner headers are the ones that ``raisize tables`` writes:
the fet, resistor and capacitor parameter files of the kit's combined library that the
sign-off's corner names (ss_hot takes ``parameters_res_high`` and ``parameters_cap_high``,
ff_cold the low files, the cold corners the nominal ones), with the continuous models. The
library's ``hh``, ``ll``, ``hl`` and ``lh`` sections, which pair the resistor corners with tt
devices, are not used, because the sign-off does not use them.

The study decks use ideal elements where a cell is not built yet, and none of them is a
signed-off view:

- the reference current of the stack's PMOS feed (it stands for the branch that the pin current
  forces),
- the servo amplifiers, the replica's two current sources and its sink,
- A1 and A3, as voltage sources that hold X and D at VBIAS,
- the input pairs' tails in the VBIAS_MAX check and in the trade-off,
- the pin current and the reference servo in the reference study.

Chosen point
------------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Part
     - Choice
   * - VBIAS stack
     - two ``nfet_01v8_lvt`` of W/L = 0.42/4 um, gates at VDD, fed by a PMOS mirror (4/1 um)
       that drops out
   * - M3
     - one ``nfet_01v8_lvt`` of W/L = 4.8/1 um
   * - Replica
     - ten copies of M3 in series, 2 uA, with the middle node on D, so that the replica straddles
       the potential at which M3 works (scale 1/10)
   * - Resistor
     - ``res_high_po``, W = 0.69 um, L = 113 um (53.7 kOhm at tt), carrying 2 uA
   * - R3 at zero VDS
     - 4.99 kOhm at tt, 4.17 kOhm (ff_cold) to 6.00 kOhm (ss_hot)
   * - References
     - VDS-matched: the pin current through a replica of the alpha ladder and its sink, with a
       servo that holds the pin at the sum potential
   * - A1 input device
     - 423 um2 (W/L = 420/1 um in 42 fingers), 4 uA, well tied to its source

The chosen point leaves these margins, each at its worst corner:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Against
     - Margin
     - Where
   * - VBIAS_MIN (R3 times IREF plus 50 mV)
     - 41.0 mV
     - fs_cold
   * - VBIAS_MAX (A2's Y-side device, well on its source)
     - 134.5 mV
     - sf_cold
   * - M3's gate against VDD - 0.1 V
     - 123.9 mV
     - ss_hot
   * - offset budget, 0.33 uA at 1 sigma at the lowest R3
     - none: A1's device is sized to fill the amplifiers' share
     - ff_cold (4.17 kOhm)
   * - loop opening budget, 5%
     - -0.87%: epsilon of 5.87% from the budget
     - ss_hot

A narrower M3 runs at more overdrive, which straightens the replica, but its gate must rise
toward its bound of VDD - 0.1 V at ss_hot. We keep the plan's 4.8/1 um, which leaves the gate
124 mV inside it.

VBIAS stack
-----------

With its gates at VDD and a feed that can give more than the stack can carry, the top device
saturates and the bottom one sits in triode. The middle node then lies near 0.29 of VDD less the
threshold, whatever the feed. The 1/1 um stack, at the feed's full 10 uA, is the deep-triode case
of R12 for comparison.

.. list-table:: VBIAS stacks, ``stack*.vbias_mv`` and ``stack*.current_ua``
   :header-rows: 1

   * - Stack (W/L um)
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_cold
   * - 0.42/4 (chosen), VBIAS mV
     - 191.9
     - 176.8
     - 214.1
     - 154.2
     - 137.0
   * - 0.42/4, current uA
     - 2.89
     - 1.35
     - 6.01
     - 2.88
     - 2.21
   * - 0.42/4, top node mV (``stack.top_mv``)
     - 1146
     - 1053
     - 1195
     - 1035
     - 1042
   * - 0.42/3 (R12), VBIAS mV
     - 193.2
     - 177.2
     - 216.3
     - 155.3
     - 137.5
   * - 0.42/3, current uA
     - 3.86
     - 1.80
     - 8.01
     - 3.83
     - 2.91
   * - 0.42/6, VBIAS mV
     - 192.6
     - 177.7
     - 214.7
     - 154.7
     - 137.9
   * - 0.42/6, current uA
     - 1.95
     - 0.92
     - 4.07
     - 1.95
     - 1.50
   * - 1/1 at 10 uA, VBIAS mV
     - 65.3
     - 122.6
     - 37.7
     - 52.5
     - 63.5

VBIAS hardly depends on the length, while the current falls with it. We take 0.42/4 um: it gives
the same VBIAS as the 0.42/3 um stack and 2 uA less at ff_cold (6.0 against 8.0 uA), which the
current budget needs at its worst state. The stack's output resistance grows by the same
factor, so the MOS capacitor on VBIAS is sized with the cell.

VBIAS_MAX
---------

VBIAS_MAX is the corner's VDD less 150 mV for a PMOS tail and less the VSG of an input device at
its planned current. The deck holds each input device diode-connected at its current with its
source at VDD - 150 mV, so that its gate sits at VBIAS_MAX.

.. list-table:: VBIAS_MAX in mV, ``vbias_max.*``
   :header-rows: 1

   * - Input device
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_cold
   * - A1, 420/1 um at 4 uA, well on its source
     - 711.6
     - 694.6
     - 775.4
     - 313.3
     - 593.8
   * - A1, well at VDD
     - 673.6
     - 656.2
     - 737.7
     - 275.0
     - 556.1
   * - A2's Y-side device, 250/1 um at 4 uA, well on its source
     - 684.7
     - 664.5
     - 750.7
     - 288.7
     - 569.1
   * - A2's device, well at VDD
     - 646.9
     - 626.4
     - 713.2
     - 250.7
     - 531.6
   * - servo input, 100/1 um at 0.5 uA, well on its source
     - 743.4
     - 730.6
     - 805.5
     - 342.5
     - 623.9

sf_cold sets the bound, because in this kit's combined library sf is the corner of fast NMOS and
slow PMOS for the lvt devices. A2's current of 4 uA a device is an assumption of this study; A2
is sized in its own issue. A well tied to VDD costs 38 mV.

Window
------

VBIAS_MIN is R3 at the corner times IREF plus 50 mV for A1's output sink. For R3 other than
5 kOhm the study scales R3 at each corner as the resistor scales the 5 kOhm design
(``window.vbias_min_mv_rN``). The margin below is VBIAS less VBIAS_MIN
(``window.margin_min_mv_rN``), and above, VBIAS_MAX of the A2 device less VBIAS
(``window.margin_max_a2_mv``).

.. list-table:: VBIAS_MIN and margins in mV
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_cold
   * - VBIAS (0.42/4 um stack)
     - 191.9
     - 176.8
     - 214.1
     - 154.2
     - 137.0
   * - VBIAS_MIN, R3 of 4 kOhm
     - 89.9
     - 98.0
     - 83.4
     - 86.9
     - 86.8
   * - VBIAS_MIN, 5 kOhm
     - 99.9
     - 110.0
     - 91.7
     - 96.1
     - 96.0
   * - VBIAS_MIN, 6 kOhm
     - 109.9
     - 122.0
     - 100.0
     - 105.3
     - 105.2
   * - VBIAS_MIN, 8 kOhm
     - 129.8
     - 146.0
     - 116.7
     - 123.7
     - 123.7
   * - margin below, 5 kOhm
     - 92.0
     - 66.8
     - 122.4
     - 58.2
     - 41.0
   * - margin below, 8 kOhm
     - 62.1
     - 30.8
     - 97.4
     - 30.5
     - 13.4
   * - margin above (A2's device)
     - 492.9
     - 487.7
     - 536.5
     - 134.5
     - 432.1

The stack stays inside the window at every corner for every R3 studied. The narrowest margin is
41 mV below at fs_cold for 5 kOhm, and 134.5 mV above at sf_cold.

Constant R3
-----------

The replica is ten copies of M3 in series, with its middle node on D. A servo offset of 1 mV
moves R3 by 1 mV over the replica's drop, so the drop must be large (R24), near 0.1 V here. A
replica with its whole drop above D then bends: the same chain sensed from its top gives R3 of
0.62 to 0.71 of a tenth of the resistor (``m3.top_sensed_r3_over_resistor``), a 14% spread over
the corners. Placing the replica across D cancels the odd part of the bend and leaves 0.88 to
0.94, a 6.5% spread.

.. list-table:: M3 and its servo, ``m3.*``
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_cold
   * - R3 at zero VDS, kOhm (``r3_kohm``)
     - 4.988
     - 5.998
     - 4.170
     - 4.606
     - 4.603
   * - resistor, kOhm (``resistor_kohm``)
     - 53.75
     - 63.90
     - 45.24
     - 52.23
     - 52.23
   * - resistor against tt
     - 0
     - +18.9%
     - -15.8%
     - -2.8%
     - -2.8%
   * - R3 over a tenth of the resistor (``r3_over_resistor``)
     - 0.928
     - 0.939
     - 0.922
     - 0.882
     - 0.882
   * - replica drop, mV (``replica_drop_mv``)
     - 107.5
     - 127.8
     - 90.5
     - 104.5
     - 104.5
   * - gate, V (``gate_v``)
     - 0.869
     - 0.856
     - 0.892
     - 0.803
     - 0.845
   * - gate below VDD - 0.1 V, mV (``gate_margin_mv``)
     - 231.2
     - 123.9
     - 327.8
     - 176.7
     - 134.8
   * - M3's current with Y at VDD, uA (``current_y_at_vdd_ua``)
     - 20.6
     - 21.9
     - 20.4
     - 17.0
     - 16.9
   * - Y at rest, beta = 1 and Q high, mV (``y_rest_beta_mv``)
     - 149.9
     - 126.0
     - 179.1
     - 116.5
     - 99.2
   * - chord R over R3, IREF from X to Y (``chord_beta``)
     - 0.842
     - 0.847
     - 0.840
     - 0.820
     - 0.821
   * - gds over g0 there (``gds_beta``)
     - 1.372
     - 1.356
     - 1.378
     - 1.437
     - 1.433
   * - Y at rest, alpha = 1 and Q low, mV (``y_rest_alpha_mv``)
     - 253.6
     - 248.6
     - 267.1
     - 217.2
     - 200.2
   * - chord R over R3, IREF from Y to X (``chord_alpha``)
     - 1.238
     - 1.197
     - 1.271
     - 1.368
     - 1.372
   * - gds over g0 there (``gds_alpha``)
     - 0.620
     - 0.673
     - 0.580
     - 0.473
     - 0.469

R3 spans 1.44:1 over the corners, of which the resistor gives 1.41:1 (it carries its
temperature coefficient, +19% at ss_hot with the high resistor file). The replica's own spread is
0.882 to 0.939, lowest at the cold corners, where M3's overdrive is smallest. The gate stays
124 mV inside VDD - 0.1 V at ss_hot and at least 17 uA can flow with Y at VDD, so 8 kOhm, which
would need W = 3 um and carry about 10.6 uA at the cold corners (scaled from 16.9 uA), stays
ruled out (R14). Y at rest with Q high is at least 99 mV, against the 50 mV that A1 needs. With
IREF from Y to X, M3's conductance at the cold corners falls to 0.47 of its small-signal value,
and A1 must stay linear there.

The smallest replica drop is 90.5 mV (ff_cold), so 1 mV of servo offset moves R3 by 1.1%, and a
servo amplifier of 1.5 mV sigma keeps R3 within 5% at 3 sigma.

Alpha-sink reference at code 7
------------------------------

Both schemes use a 12/2 um sink and the schematic ``mocd3`` with sum and dump at VBIAS.

.. list-table:: Alpha sink at code 7, ``reference.*``
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_cold
   * - plain mirror, error in LSB (``plain_error_lsb``)
     - -0.574
     - -1.063
     - -0.521
     - -0.742
     - -0.950
   * - sink drain, mV (``plain_drain_mv``)
     - 159.8
     - 124.1
     - 195.1
     - 129.1
     - 109.9
   * - VDS-matched replica, error in LSB (``matched_error_lsb``)
     - 0.0000
     - -0.0009
     - 0.0000
     - 0.0000
     - 0.0000
   * - VDS-matched, 1 mV of servo offset, LSB (``matched_error_lsb_1mv``)
     - -0.005
     - -0.021
     - -0.002
     - -0.007
     - -0.012
   * - the same in % of IREF per mV (``matched_percent_per_mv``)
     - 0.06
     - 0.27
     - 0.03
     - 0.08
     - 0.15

A plain mirror alone breaks the 0.5 LSB trip budget at every corner, while the VDS-matched
replica has no systematic error with an ideal servo. A 12/2 um sink is nearly saturated at its
drain voltage, so each mV of servo offset moves the reference by 0.03% to 0.27%, below the 0.3%
to 0.45% of R25. The sink's own mismatch is not in this study: at 24 um2 its threshold spread is
1.2 mV, and the sink is sized against the offset budget's 1% line with the reference cells.

Trade-off of the opening and offset rows
----------------------------------------

For each R3 held constant, ``tradeoff.sp`` takes the offset budget's other lines (0.087 uA in
all), leaves A1 and A2 0.318 uA at 1 sigma and splits it 3:4 as the budget does, so that
Vos1 = 0.6 x 0.318 uA x R3 at its lowest corner (ff_cold). The input device area follows from the
threshold spread that ``raisize tables`` measured for ``pfet_01v8_lvt`` (11.58 mV um, the larger
of its two sizes; the kit's model gives 10.89 mV um), with the load devices' share left out. The
deck then simulates C_X at 1 MHz with that input pair at 4 uA a side, M3 at its scaled width, the
bench's 100 fF and the extracted ``mocd3`` with alpha at code 7, as on the opening row's rising
edge. R3 C_X uses R3 at the corner, and epsilon = 4.17e6 (R3 C_X + 5.5 ns) takes A2's 5.5 ns
from the loop opening budget.

.. list-table:: Trade-off at ss_hot, ``tradeoff.*``
   :header-rows: 1

   * - R3
     - 4 kOhm
     - 5 kOhm
     - 6 kOhm
     - 8 kOhm
   * - lowest R3, kOhm (ff_cold)
     - 3.34
     - 4.17
     - 5.00
     - 6.67
   * - allowed Vos1, mV
     - 0.637
     - 0.796
     - 0.956
     - 1.274
   * - A1 input device, um2
     - 660
     - 423
     - 294
     - 165
   * - C_X, fF
     - 1699
     - 1432
     - 1286
     - 1139
   * - R3 C_X, ns
     - 8.15
     - 8.59
     - 9.26
     - 10.93
   * - epsilon, %
     - 5.69
     - 5.87
     - 6.15
     - 6.85

The extracted divider alone puts 832 fF on X at ss_hot with alpha at code 7
(``tradeoff.divider_cx_ff``; 803 fF at 30 MHz, ``divider_cx_ff_30mhz``), 810 fF to 836 fF over
the corners. Every enabled ladder device conducts with its gate at VDD, so the channel
capacitance of the whole alpha ladder, 13 devices of 8 um2, hangs on sum through the ladder's
low resistance. The loop opening budget's 650 fF did not count it. Without the divider, C_X at
5 kOhm would be 600 fF and epsilon 3.8%.

Checks of the study figures
---------------------------

Each kind of figure that signoff does not re-simulate is compared once with a hand calculation
or a second simulation:

- **VBIAS** at tt against the square law with each device's own threshold from the operating
  point, (VDD - VTtop - x)^2 = 2 (VDD - VTbottom) x - x^2: 199.6 mV against 191.9 mV simulated
  (``stack.vbias_square_law_mv``, printed at every corner, 3% to 5% high).
- **R3 at zero VDS** at tt: the inverse of M3's gds at the operating point, 4.963 kOhm
  (``m3.r3_gds_kohm``), against the slope of a DC sweep of +/-0.1 uA through M3, 4.988 kOhm.
- **The resistor** at tt, as a hand calculation: with W_eff = 0.689 um, the body gives
  325 x 113.247 / 0.689 x (1 - 3 x 0.514e-3) = 53.34 kOhm and the head 345.8 / 0.845 =
  0.41 kOhm, 53.75 kOhm in all, against 53.75 kOhm simulated.
- **The window's lower edge**: X held at VBIAS_MIN for 5 kOhm with IREF from X to Y leaves Y at
  62 mV to 81 mV (``window.y_at_vbias_min_mv``), above the 50 mV that the edge promises, because
  M3's chord resistance there is lower than R3.
- **The window's upper edge**: A1's pair, fed 8 uA with its gates at the A1 VBIAS_MAX and its
  drains at 0.1 V, leaves its tail 155 mV to 165 mV (``vbias_max.pair_tail_vsd_mv``), against the
  150 mV that the edge promises. The diode-connected figure is the more cautious, because the
  pair's drains sit lower.
- **The trade-off's area** at 5 kOhm, as a hand calculation: Vos1 = 0.6 x 0.318 uA x
  4.17 kOhm = 0.796 mV, and 2 x (11.58 / 0.796)^2 = 423 um2.

Tables
------

``raisize tables --lib lvt --vdd 1.2`` sweeps both devices at L of 0.35, 0.5, 1, 2, 4 and 8 um,
W = 5 um, at |VDS| = VDD/2 and 0.1 V, and writes ``build/tables/CORNER/``. A whole run took 10 s on eight
cores and 31 s on two (``taskset -c 2,3``), on this machine on 2026-12-25. At the end it runs an operating point of one device at the lookup's bias (L = 1 um,
gm/ID = 15, |VDS| = VDD/2) for every corner and device. gm/ID agreed within 0.04% and ID/W within
0.23% (``build/tables/check.csv``; the limit is 1%).

.. list-table:: From ``raisize tables`` at L = 1 um and |VDS| = VDD/2
   :header-rows: 1

   * - Corner
     - nfet, VGS at gm/ID 15
     - nfet, ID/W at 15 (uA/um)
     - pfet, VSG at 15
     - pfet, ID/W at 15 (uA/um)
   * - tt
     - 0.571
     - 1.607
     - 0.476
     - 0.143
   * - ss_hot
     - 0.502
     - 0.817
     - 0.322
     - 0.057
   * - ff_cold
     - 0.613
     - 2.632
     - 0.560
     - 0.285
   * - sf_cold
     - 0.605
     - 2.572
     - 0.809
     - 0.412
   * - fs_cold
     - 0.667
     - 2.563
     - 0.495
     - 0.247

The threshold spread comes from 200 diode-connected pairs at each of 1/1 um and 4/4 um with seed
1, from the difference of the devices' own thresholds: 5.80 and 5.32 mV um for the nfet, 11.58
and 10.62 mV um for the pfet (the kit's model gives 5.456 and 10.89 mV um). Every corner draws the
same samples, so the figures are equal at every corner. The spread of |VGS| at 1 uA per square is
lower, 9.37 and 8.67 mV um for the pfet, because at that bias the model moves VGS by about 0.8
of a threshold shift. Sizing uses the threshold figure, the larger of the two sizes.

Rows at risk
------------

- ``opening_error`` (``sine.epsilon_pct``, 5% at 1 MHz): at ss_hot the budget gives 5.9% at
  5 kOhm and at least 5.7% for any R3 studied, because the divider's 832 fF at X was left out of
  C_X. The levers are a divider of smaller unit devices (its channel area is what loads X; the
  division error under mismatch and the ladder drop set how small), a faster A2 than its 5.5 ns,
  and R3. It is settled with A1 on the schematic.
- ``centre_shift_corners`` (1.0 uA at 3 sigma at every corner): A1's 423 um2 and A2's device fill
  the budget exactly at the lowest R3 of 4.17 kOhm, with the load devices' share and the
  reference sinks' mismatch still to come.
- ``trip_error`` needs the VDS-matched references; a plain mirror alone is 0.52 to 1.06 LSB low at
  code 7.
