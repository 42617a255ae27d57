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

The unit device is an ``nfet_01v8_lvt`` of W = 4 um and L = 2 um at IREF = 10 uA. raisize scales
W with IREF (0.4 um per uA) so that the drop across the ladder stays the same, and splits a unit
wider than 10 um into equal fingers, which keeps every point of n-diffusion within the 15 um of a
p-tap that rule LU.2 allows. The ladder's input resistance equals that of one unit device.

.. list-table:: Accepted range of ``raisize schmitt``
   :header-rows: 1

   * - Option
     - Range
     - Unit device
   * - ``--iref``
     - 1 uA to 100 uA
     - 0.42/2 um at 1 uA (the kit's narrowest), 4/2 um at 10 uA, four fingers of 10/2 um at
       100 uA
   * - ``--bits``
     - 1 to 6
     - as for 3 bits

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

Measured figures
----------------

The figures below come from ``signoff run signoff/schmitt.toml`` in ``.ci/run`` on a clean clone
of main at 9f302c6 (2026-12-25), on the netlist that Magic extracts with wiring
resistance (``parasitics = "rc"``). The divider bench (``benches/divider.sp``) sinks 10 uA from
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
     - +0.0058 (code 0)
     - +0.0057 (code 0)
     - 32.5, 34.7
   * - ss_hot
     - +0.0035 (code 0)
     - -0.0037 (code 6)
     - 57.6, 66.6
   * - ff_cold
     - +0.0101 (code 0)
     - +0.0098 (code 0)
     - 19.1, 19.6
   * - sf_cold
     - +0.0067 (code 0)
     - +0.0066 (code 0)
     - 28.1, 30.4
   * - fs_cold
     - +0.0057 (code 0)
     - +0.0056 (code 0)
     - 32.6, 36.4

The two ladders now agree within 0.0005 LSB at every corner. On the first cell, whose sum and dump
were connected at the left end of the row, the same extraction gave beta +0.025 LSB at ff_cold
against below 0.001 LSB with capacitance alone. The cell measures 1477 um2, and Magic extracts
214.3 fF and 915 resistors of wiring.

Under mismatch at tt the worst of the 640 values (40 seeds, 16 codes) is +0.0188 LSB. Computed
from the 40 run logs of the same run, the sigma of a code is at most 0.0076 LSB, and the largest
\|mean\| + 3 sigma is 0.023 LSB (beta, code 3). Mismatch was run at tt only.

.. list-table:: Division error with sum 2 mV above dump, in LSB
   :header-rows: 1

   * - Corner
     - Code 0, alpha
     - Worst code (2), alpha
   * - tt
     - +0.163
     - +0.221
   * - ss_hot
     - +0.089
     - +0.121
   * - ff_cold
     - +0.283
     - +0.383
   * - sf_cold
     - +0.188
     - +0.254
   * - fs_cold
     - +0.160
     - +0.216

With sum 2 mV below dump the figures change sign, within 0.021 LSB, and beta's mirror alpha's. Code
7 does not move. The split moves by 0.11 LSB per mV at tt at the worst code and by 0.19 LSB per mV
at ff_cold, where the ladder's drop is lowest, so the trip budget's line of 0.08 LSB for 1 mV of
difference between X and D holds at ff_cold only for about 0.4 mV. The difference is set by A1,
A3 and the bus drops, and is settled with them.

Edges of the accepted range
---------------------------

``make edges`` writes four more cells, and ``make signoff-edges`` runs
``signoff run signoff/edges/schmitt.toml`` on each, as CI does. They pass lock, drc, lvs, pex and
lef in the same CI run. Their spec rows are those of the whole block, which stay open, and no
bench measures their division error. Outside CI, on the same commit, sixteen more cells passed
drc, lvs and lef: 3 bits at 1.05, 1.1, 2, 5, 17.5, 33.3, 37.3, 50, 75.1 and 99.99 uA, 2, 4 and 5
bits at 10 uA, 1 bit at 1 uA and 100 uA, and 6 bits at 1 uA.

.. list-table:: Edge cells
   :header-rows: 1

   * - Variant
     - Cell
     - IREF
     - Area (um2)
   * - ``schmitt-b1``
     - mocd1
     - 10 uA
     - 636.5
   * - ``schmitt-b6``
     - mocd6
     - 10 uA
     - 3089.8
   * - ``schmitt-imin``
     - mocd3
     - 1 uA
     - 1116.8
   * - ``schmitt-imax``
     - mocd3
     - 100 uA
     - 6660.3

Switching charge
----------------

``make study-charge`` (``benches/study/divider_charge.sp``, run on main at commit 9f302c6 on
2026-12-25) runs the extracted cell with sum and dump held at 0.15 V, both feeds always on and 1 ns enable edges, and prints the charge that reaches
sum beyond the DC step. The first cell switched its ladders by their gates. In this one the gates
stay at VDD and the edge moves only the bit switches.

.. list-table:: Charge into sum at one enable edge, in fC, this cell (first cell)
   :header-rows: 1

   * - Corner
     - a = 7, b = 0, rising
     - a = 7, b = 0, falling
     - a = 0, b = 7, rising
     - a = 0, b = 7, falling
     - a = b = 7, rising
   * - tt
     - -71.7 (-118.8)
     - +73.0 (+241.0)
     - +76.5 (+229.2)
     - -74.6 (-105.0)
     - +3.1 (+76.8)
   * - ss_hot
     - -60.8 (-78.7)
     - +61.6 (+225.2)
     - +64.4 (+197.0)
     - -63.2 (-54.3)
     - +2.5 (+82.0)
   * - ff_cold
     - -87.4 (-153.8)
     - +88.8 (+266.0)
     - +92.2 (+262.2)
     - -90.2 (-147.2)
     - +3.0 (+75.6)
   * - sf_cold
     - -56.7 (-92.7)
     - +58.4 (+194.3)
     - +62.8 (+181.6)
     - -60.4 (-81.0)
     - +3.9 (+61.9)
   * - fs_cold
     - -49.1 (-71.2)
     - +50.9 (+179.2)
     - +55.8 (+164.2)
     - -53.2 (-57.1)
     - +4.4 (+65.4)

At equal codes the two ladders now cancel within 4.4 fC. At unequal codes the charge falls to a
third to a half, and what remains is the switches' own channel charge. A switch to sum that turns
off pushes about half of its channel charge into sum, whatever its twin to dump does. A hand
estimate of the rising trip at a = 7, b = 0 (four alpha switches off, one beta switch on, each
with half of 8.5 fF/um2 x 8 um2 x 0.6 V) gives -61 fC, against -71.7 fC simulated at tt. On the
plan's 650 fF at X this is a kick of up to 0.14 V, which A1 must absorb; the delay bench and the
crossing rows judge it with the whole block.

Faults
------

``divider_unit_mismatch`` (``tests/faults/divider_unit_mismatch.patch``) draws the alpha MSB
branch's unit device 20% wider. In the CI run its extracted cell fails ``divider_error`` at every
corner, with 0.177 LSB (ss_hot) to 0.190 LSB (fs_cold). Taken as resistors, the wider leg takes
0.522 of the current instead of 0.5, which gives -0.17 LSB at code 3. ``mocd_switch_short`` is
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

We judge all three harmless. The figures below come from ``--only pex`` runs of the same
configuration at 28f074b (2026-12-25), against the extracted cell of ``signoff run
signoff/schmitt.toml``.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Case
     - Change
     - Effect
   * - ``mcon_removed``
     - One of the 11 mcons between XA_W2S's drain strip (net a_l2) and its met1 strap is
       removed.
     - 10 cuts remain, and the a_l2 wiring rises from 95.90 ohm to 96.08 ohm, under 1 uV at
       IREF/2.
   * - ``li1_shift_a``
     - XA_U2's drain strip (ain) is moved 65 nm toward the sum strip.
     - The gap falls from 400 nm to 335 nm (li.3 asks 170 nm), every contact stays enclosed, and
       ain to sum coupling rises from 0.915 fF to 0.945 fF.
   * - ``li1_shift_b``
     - XB_W2S's source strip (sum) is moved 70 nm toward the bin strip.
     - The gap falls to 330 nm, and bin to sum coupling rises from 0.915 fF to 0.949 fF, so the
       two ladders differ by about 0.03 fF.
