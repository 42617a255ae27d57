Current divider pair mocd3
==========================

``mocd3`` holds the alpha and beta MOSFET-only current dividers of the Schmitt trigger. Each is
a 3-bit NMOS ladder of the R-2R kind described in section 3 of "A Digitally Programmable Current
Schmitt-Trigger", and sends (b + 1) / 8 of its input current to sum and the rest to dump.

Circuit
-------

Every ladder branch is a unit device in series with a bit switch of the same size, and every
series element is one unit device. The gates of all unit devices are at VDD (port ``vdd``), so
they never move. Each branch has a switch to sum, driven by its code bit, and a switch to dump,
driven by the complement. The last node of the ladder also carries a terminating branch whose
switches are driven by the enable (``ena``, ``ena_n``); that branch adds the 1 of (b + 1).

The enable acts on the bit switches alone. The logic outside the cell gates each code bit with its
ladder's enable, so a disabled ladder has every bit low and sends every branch, the terminating one
included, to dump. Its feed keeps running, and its whole input current then flows into D, which
A3 holds at VBIAS.

The unit device is an ``nfet_01v8_lvt`` of W = 2.2 um and L = 1.1 um at IREF = 10 uA, the
smallest unit that the mismatch row allows (see "Unit size"). raisize scales W with IREF (0.22 um
per uA) so that the drop across the ladder stays the same, and splits a unit wider than 10 um into
equal fingers, which keeps every point of n-diffusion within the 15 um of a p-tap that rule LU.2
allows. ``--unit-length`` draws other lengths at W/L = 2 at 10 uA. The ladder's input resistance
equals that of one unit device.

.. list-table:: Accepted range of ``raisize schmitt``
   :header-rows: 1

   * - Option
     - Range
     - Unit device
   * - ``--iref``
     - 1 uA to 100 uA
     - 0.42/1.1 um at 1 uA (the kit's narrowest), 2.2/1.1 um at 10 uA, three fingers of
       7.33/1.1 um at 100 uA
   * - ``--bits``
     - 1 to 6
     - as for 3 bits
   * - ``--unit-length``
     - 0.35 um to 4 um, on the 5 nm grid
     - W/L = 2 at 10 uA

Layout
------

Both ladders share one row of 31 unit devices: a dummy, the 14 alpha devices, a dummy, the 14 beta
devices and a dummy. The beta half is the alpha half reflected about the row centre, so each pair
of like devices has its centroid at the centre of the row and the sum and dump wiring of the two
halves are mirror images. Dummies have every terminal on vss. A closed p-tap ring, with li1 and
met1 over its whole length, surrounds the row and is the vss pin. Neighbouring devices stand at
the diffusion spacing of rule difftap.3, and the ring at the same distance from the row.

Sources and drains are routed below the row and gates above it. Every source and drain column
carries a met1 strap over its li1, with mcons along it, and a pad with two vias where a met2 riser
takes over. Every gate has two mcons and two vias. Each riser lands on its net's met1 track
through two vias side by side. At the narrowest unit (1 uA) a column has room for one licon
only, because the diffusion is 0.42 um wide; every other cut is doubled at every size.

The inner nets of a ladder share tracks where their spans do not overlap, and each beta net takes
the track of its alpha twin. The ports of the alpha ladder run to the left edge and those of the
beta ladder to the right edge, on met1. Sum and dump leave their tracks at the centre of the row
on met2, 0.31 um either side of it, and end at the bottom edge of the cell, where their labels
are. Both ladders therefore see the same bus resistance to the port.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ain, bin
     - inout
     - ladder inputs, IREF drawn from ain and fed into bin in the Schmitt trigger
   * - sum, dump
     - inout
     - outputs, to X and to D, held at the same potential; met2 at the row centre
   * - ena, ena_n, enb, enb_n
     - input
     - enables and their complements, on the terminating switches
   * - a0 to a2, b0 to b2
     - input
     - codes gated by the enable, 0 or VDD
   * - a0_n to a2_n, b0_n to b2_n
     - input
     - complements of the gated codes
   * - vdd
     - inout
     - gates of the unit devices
   * - vss
     - ground
     - substrate and guard ring

Unit size
---------

The enabled ladder puts the channel capacitance of its thirteen conducting devices on sum, and so
on X, through the ladder's low resistance. It shrinks with the unit's area at a fixed W/L, which
keeps the ladder's drop, while the division error under mismatch grows as the square root of the
area ratio. The fourth plan gives the ladder 250 fF of C_X and the project row
``divider_error_mismatch`` allows 0.05 LSB, so ``make study-divider-unit``
(``benches/study/divider_unit``) drew the cell at seven unit lengths with W = 2 L at 10 uA and ran
each on its extracted netlist with wiring resistance. Every cell passed drc, lvs and pex
(``signoff/study/divider_unit.toml``). The benches are ``benches/study/sum_cap.sp`` (an AC source
at sum with alpha at code 7, beta off, sum and dump at 0.15 V) and the divider bench with 40 seeds
at tt and at ss_hot. ``benches/study/mismatch_spread`` takes each code of each ladder over the
seeds and gives the worst \|mean\| + 3 sigma, and ``tests/spread.rs`` tests it.

The hand estimate takes the kit's threshold spread of ``nfet_01v8_lvt``, 5.456 mV um over the
square root of the area (``sw_mm_vth0``, the only mismatch term the kit gives this device), over
the overdrive of a unit at the ladder's bias (515 mV at tt and 440 mV at ss_hot at 1.1 um, from
the same deck), as the relative spread s of one device taken as a resistor. In a 3-bit ladder of
equal resistors R, code 3 sends to sum all but the MSB branch, whose share moves by (dR_rest -
dR_branch) / 8R. The branch holds two devices (variance 2 R^2 s^2) and the rest of the ladder
1.20 R^2 s^2, so the share's sigma is 0.224 s, or 1.79 s in LSB, the largest of the eight codes.
The estimate is 3 x 1.79 s plus the worst nominal error of the corner.

.. list-table:: Unit size study, ``make study-divider-unit`` on the tree of 4e9d8bf (2026-12-25)
   :header-rows: 1

   * - Unit W/L (um)
     - Area (um2)
     - Cell (um2)
     - C at sum, ss_hot, 1 MHz and 30 MHz (fF)
     - Drop alpha and beta, ss_hot (mV)
     - Worst \|mean\| + 3 sigma, tt and ss_hot (LSB)
     - Hand estimate, tt and ss_hot (LSB)
   * - 4/2
     - 8
     - 1477.0
     - 841.5, 811.9
     - 57.6, 66.6
     - 0.0234, 0.0305
     - 0.0250, 0.0259
   * - 3.2/1.6
     - 5.12
     - 1224.4
     - 563.9, 554.4
     - 59.3, 69.2
     - 0.0289, 0.0355
     - 0.0295, 0.0315
   * - 2.8/1.4
     - 3.92
     - 1105.5
     - 446.9, 442.0
     - 60.7, 71.1
     - 0.0345, 0.0410
     - 0.0329, 0.0356
   * - 2.4/1.2
     - 2.88
     - 991.6
     - 343.5, 341.2
     - 62.6, 73.9
     - 0.0401, 0.0459
     - 0.0376, 0.0412
   * - 2.2/1.1
     - 2.42
     - 936.5
     - 297.7, 296.2
     - 63.7, 75.6
     - 0.0365, 0.0419
     - 0.0407, 0.0449
   * - 2/1
     - 2
     - 882.7
     - 254.8, 253.8
     - 65.3, 78.0
     - 0.0453, 0.0544
     - 0.0445, 0.0499
   * - 1.8/0.9
     - 1.62
     - 830.0
     - 216.3, 215.7
     - 66.5, 79.8
     - 0.0582, 0.0694
     - 0.0493, 0.0560

The worst place is beta's code 3 or 4 in every row. The 40 seeds and the hand estimate agree
within about 10% to 25%, and the same seeds are the worst at every length, so the 40-seed column
does not fall smoothly with the area (2.4/1.2 um reads above 2.2/1.1 um). We chose 2.2/1.1 um, the
smallest unit that keeps the row on both measures at both corners. It leaves 0.0081 LSB of margin
on the 40 seeds at ss_hot and 0.0051 LSB on the hand estimate. At 2/1 um the 40 seeds reach
0.0544 LSB at ss_hot and the hand estimate leaves 0.0001 LSB. Every single value of the 40 seeds
at 2.2/1.1 um lies within the row (worst +0.0359 LSB at tt and +0.0408 LSB at ss_hot).

No unit gives the ladder's 250 fF inside the row: only 1.8/0.9 um comes under it, at 216.3 fF, and
it misses the row at both corners. The mismatch row therefore stands, and the ladder puts
297.7 fF on sum at ss_hot with sum at 0.15 V, and 286.5 fF on X at VBIAS in the epsilon study
(``doc/epsilon.rst``), 37 fF to 48 fF over its line. The ladder's drop rises by 6 mV to 9 mV at
ss_hot against the 8 um2 unit at the same W/L. We have not separated the cause; the narrower strips
hold 6 mcons where they held 11, so the contacts and wiring take a larger part of the drop.

Measured figures
----------------

The figures below come from ``signoff run signoff/schmitt.toml`` in ``.ci/run`` on a clean clone
of main at 4e9d8bf (2026-12-25), on the cell of 2.2/1.1 um units and the netlist that Magic
extracts with wiring resistance (``parasitics = "rc"``). The divider bench (``benches/divider.sp``) sinks 10 uA from
ain with the beta ladder off, then feeds 10 uA into bin with the alpha ladder off, with sum and
dump held at 0.15 V, and prints the division error of all eight codes of each ladder. It repeats
each sweep with dump 2 mV below and 2 mV above sum. The project row ``divider_error`` holds the
error within +/-0.05 LSB at every corner, and ``divider_error_mismatch`` holds every code of both
ladders within the same bound in each of 40 seeds at tt.

.. list-table:: Division error with wiring resistance, in LSB of IREF/8
   :header-rows: 1

   * - Corner
     - Alpha, worst code
     - Beta, worst code
     - Drop, alpha and beta (mV)
   * - tt
     - +0.0041 (code 0)
     - +0.0039 (code 0)
     - 36.0, 38.8
   * - ss_hot
     - +0.0021 (code 0)
     - -0.0021 (code 6)
     - 63.7, 75.6
   * - ff_cold
     - +0.0072 (code 0)
     - +0.0069 (code 0)
     - 21.2, 21.9
   * - sf_cold
     - +0.0046 (code 0)
     - +0.0044 (code 0)
     - 31.8, 35.0
   * - fs_cold
     - +0.0037 (code 0)
     - +0.0036 (code 0)
     - 37.6, 43.2

The two ladders agree code by code within 0.0005 LSB at four corners and within 0.0019 LSB at
ss_hot. On the first cell, whose sum and dump were connected at the left end of the row, the same
extraction gave beta +0.025 LSB at ff_cold against below 0.001 LSB with capacitance alone. The cell
measures 936.5 um2 (1477 um2 with 8 um2 units), and Magic extracts 159.5 fF and 899 resistors of
wiring.

Under mismatch at tt the worst of the 640 values (40 seeds, 16 codes) is +0.0359 LSB. Computed
from the values of the same run, the sigma of a code is at most 0.0109 LSB, and the largest
\|mean\| + 3 sigma is 0.0365 LSB (beta, code 4). The sign-off runs mismatch at tt only; the unit
size study above ran it at ss_hot as well.

.. list-table:: Division error with sum 2 mV above dump, in LSB
   :header-rows: 1

   * - Corner
     - Code 0, alpha
     - Worst code (2), alpha
   * - tt
     - +0.145
     - +0.197
   * - ss_hot
     - +0.079
     - +0.107
   * - ff_cold
     - +0.253
     - +0.343
   * - sf_cold
     - +0.163
     - +0.222
   * - fs_cold
     - +0.136
     - +0.184

With sum 2 mV below dump the figures change sign, within 0.015 LSB, and beta's mirror alpha's. Code
7 does not move. The split moves by 0.099 LSB per mV at tt at the worst code and by 0.17 LSB per
mV at ff_cold, where the ladder's drop is lowest (0.11 and 0.19 LSB per mV with 8 um2 units, whose
drop was lower). The trip budget's line of 0.06 LSB for 0.3 mV of difference between X_F and D
asks 0.20 LSB per mV at most, which every corner meets. The difference is set by A1,
A3 and the bus drops, and is settled with them.

Edges of the accepted range
---------------------------

``make edges`` writes four more cells, and ``make signoff-edges`` runs
``signoff run signoff/edges/schmitt.toml`` on each, as CI does. They pass lock, drc, lvs, pex and
lef in the CI run at 4e9d8bf. Their spec rows are those of the whole block, which stay open, and
no bench measures their division error. Outside CI, on the tree of 4e9d8bf, sixteen more cells
passed drc, lvs and lef (``signoff run signoff/edges/schmitt.toml --only drc,lvs,lef``): 3 bits at
1.05, 1.1, 2, 5, 17.5, 33.3, 37.3, 50, 75.1 and 99.99 uA, 2, 4 and 5 bits at 10 uA, 1 bit at 1 uA
and 100 uA, and 6 bits at 1 uA. The unit size study passed drc, lvs and pex at seven unit
lengths, 3 bits at 10 uA.

.. list-table:: Edge cells
   :header-rows: 1

   * - Variant
     - Cell
     - IREF
     - Area (um2)
   * - ``schmitt-b1``
     - mocd1
     - 10 uA
     - 398.2
   * - ``schmitt-b6``
     - mocd6
     - 10 uA
     - 1996.8
   * - ``schmitt-imin``
     - mocd3
     - 1 uA
     - 807.1
   * - ``schmitt-imax``
     - mocd3
     - 100 uA
     - 3051.4

Switching charge
----------------

``make study-charge`` (``benches/study/divider_charge.sp``, run on the tree of 4e9d8bf on
2026-12-25) runs the extracted cell with sum and dump held at 0.15 V, both feeds always on and
1 ns enable edges, and prints the charge that reaches sum beyond the DC step. The ladder gates stay
at VDD and the edge moves only the bit switches. The figures in parentheses are those of the cell
of 8 um2 units (the same study at 9f302c6).

.. list-table:: Charge into sum at one enable edge, in fC, this cell (8 um2 units)
   :header-rows: 1

   * - Corner
     - a = 7, b = 0, rising
     - a = 7, b = 0, falling
     - a = 0, b = 7, rising
     - a = 0, b = 7, falling
     - a = b = 7, rising
   * - tt
     - -22.2 (-71.7)
     - +22.3 (+73.0)
     - +26.3 (+76.5)
     - -25.5 (-74.6)
     - +3.6 (+3.1)
   * - ss_hot
     - -17.7 (-60.8)
     - +17.8 (+61.6)
     - +22.1 (+64.4)
     - -21.3 (-63.2)
     - +3.8 (+2.5)
   * - ff_cold
     - -28.4 (-87.4)
     - +28.6 (+88.8)
     - +32.0 (+92.2)
     - -31.2 (-90.2)
     - +3.0 (+3.0)
   * - sf_cold
     - -17.0 (-56.7)
     - +17.1 (+58.4)
     - +22.2 (+62.8)
     - -21.1 (-60.4)
     - +4.5 (+3.9)
   * - fs_cold
     - -13.7 (-49.1)
     - +13.9 (+50.9)
     - +19.8 (+55.8)
     - -18.5 (-53.2)
     - +5.3 (+4.4)

At unequal codes the charge falls to about a third, as the channel area does. At equal codes the
two ladders still cancel within 5.3 fC. A switch to sum that turns off pushes about half of its
channel charge into sum, whatever its twin to dump does. A hand estimate of the rising trip at
a = 7, b = 0 (three switches' worth of charge, half of 8.5 fF/um2 x 2.42 um2 x 0.6 V each) gives
-18.5 fC, against -22.2 fC simulated at tt. On the plan's 450 fF at X this is a kick of up to
63 mV, which A1 must absorb; the delay bench and the crossing rows judge it with the whole block.
The epsilon study sees a brief dip of X of up to 90 mV at a = b = 7 with 0.3 ns bit-line edges,
because alpha's switches turn off ahead of beta's (``doc/epsilon.rst``).

Faults
------

``divider_unit_mismatch`` (``tests/faults/divider_unit_mismatch.patch``) draws the alpha MSB
branch's unit device 20% wider. In the CI run at 4e9d8bf its extracted cell fails ``divider_error``,
worst at fs_cold with -0.185 LSB, and 25 of its 80 values lie outside the row. Taken as
resistors, the wider leg takes 0.522 of the current instead of 0.5, which gives -0.17 LSB at
code 3. ``mocd_switch_short`` is
caught by LVS and ``metal_spacing_cut`` by DRC (m1.2).

Layout mutations that pass DRC and LVS
--------------------------------------

A random draw of 16 layout mutations of ``mocd3`` at review (seed 20261226) had three survivors,
which DRC and LVS both passed. Their review shapes were not kept, so we drew three cases of the
same kinds on the present cell (``tests/cases/layout/``). ``tests/layout_mutations.rs`` applies
each to a copy of the GDS and runs ``signoff run signoff/mutants/mocd3.toml -D mutant=NAME --only
drc,lvs`` on it. All three pass both checks, so each test fails and stays on the list of known
misses (``tests/misses``). The test ``the_cases_fit_the_layout`` fails CI as soon as a case no
longer finds its shape in the generated cell.

The gap between neighbouring source and drain strips follows the row gap and the diffusion width,
not the unit length. It is still 400 nm at the 2.2/1.1 um unit, and both shifts stay legal.

We judge all three harmless. The figures below come from ``--only pex`` runs of the same
configuration on the tree of 4e9d8bf (2026-12-25), against the unmodified cell that
``signoff extract signoff/schmitt.toml mocd3`` extracted from the same tree on the same day. The
wiring of a net is the sum of its extracted resistors, and a coupling is the sum of the capacitors
between the two nets.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Case
     - Change
     - Effect
   * - ``mcon_removed``
     - One of the 6 mcons between XA_W2S's drain strip (net a_l2) and its met1 strap is
       removed.
     - 5 cuts remain, and the a_l2 wiring rises from 156.64 ohm to 157.28 ohm, which is 3.2 uV
       more at IREF/2 and 0.4% of the net's wiring.
   * - ``li1_shift_a``
     - XA_U2's drain strip (ain) is moved 65 nm toward the sum strip.
     - The gap falls from 400 nm to 335 nm (li.3 asks 170 nm), every contact stays enclosed, and
       ain to sum coupling rises from 0.657 fF to 0.675 fF.
   * - ``li1_shift_b``
     - XB_W2S's source strip (sum) is moved 70 nm toward the bin strip.
     - The gap falls from 400 nm to 330 nm, and bin to sum coupling rises from 0.657 fF to
       0.677 fF, so the two ladders differ by 0.020 fF.
