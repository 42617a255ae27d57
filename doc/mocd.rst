Current divider pair mocd3
==========================

``mocd3`` holds the alpha and beta MOSFET-only current dividers of the Schmitt trigger. Each is
a 3-bit NMOS ladder of the R-2R kind described in section 3 of "A Digitally Programmable Current
Schmitt-Trigger", and sends (b + 1) / 8 of its input current to sum and the rest to dump.

Circuit
-------

Every ladder branch is a unit device in series with a bit switch of the same size, and every
series element is one unit device. The gates of the unit devices are at the ladder's enable
level (``ena`` or ``enb``). The switch to sum takes the code bit and the switch to dump its
complement, so an enabled switch has its gate at VDD, the same level as the ladder. The last node
of the ladder also carries a terminating branch whose switch to sum is held on by the enable; that
branch adds the 1 of (b + 1). A disabled ladder carries no current, because its unit devices are
off whatever the code.

The unit device is an ``nfet_01v8_lvt`` of W = 4 um and L = 2 um at IREF = 10 uA. raisize scales
W with IREF (0.4 um per uA) so that the drop across the ladder stays the same. The ladder's input
resistance equals that of one unit device. At 10 uA the divider bench measures a drop from input to
sum (``divider.drop_mv``) of 18 mV at ff_cold to 66 mV at ss_hot. The alpha ladder's drop at
ss_hot is 57 mV, so its input, and with it the drain of the alpha sink, sits near 0.09 V when sum
is at 0.15 V.

Layout
------

Both ladders share one row of 29 unit devices: a dummy, the 13 alpha devices, a dummy, the 13
beta devices and a dummy. The beta half is the alpha half reflected about the row centre, so each
pair of like devices has its centroid at the centre of the row and the sum and dump wiring of the
two halves are mirror images. Dummies have every terminal on vss. A closed p-tap ring, with li1
and met1 over its whole length, surrounds the row and is the vss pin.

Sources and drains are routed below the row and gates above it. Each terminal reaches its net's
met1 track through a met2 riser. Sum and dump run the full width, the ports of the alpha ladder
run to the left edge and those of the beta ladder to the right edge, and the inner nets of a
ladder share tracks where their spans do not overlap. Each beta net takes the track of its alpha
twin.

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
     - outputs, to X and to D, held at the same potential
   * - ena, enb
     - input
     - enable levels, 0 or VDD
   * - a0 to a2, b0 to b2
     - input
     - codes, 0 or VDD
   * - a0_n to a2_n, b0_n to b2_n
     - input
     - complements of the codes
   * - vss
     - ground
     - substrate and guard ring

Measured figures
----------------

The figures below come from ``signoff run signoff/schmitt.toml`` in ``.ci/run`` on a clean clone
(2026-12-25), on the netlist extracted from the layout. The divider bench
(``benches/divider.sp``) sinks 10 uA from ain with the beta ladder off, then feeds 10 uA into
bin with the alpha ladder off, with sum and dump held at 0.15 V, and prints the division error
of all eight codes of each ladder. The project row ``divider_error`` holds it within +/-0.05 LSB.

.. list-table:: Division error, in LSB of IREF/8
   :header-rows: 1

   * - Corner
     - Worst error
     - At
   * - tt
     - +0.0006
     - alpha, code 3
   * - ss_hot
     - -0.0021
     - beta, code 3
   * - ff_cold
     - +0.0009
     - alpha, code 3
   * - sf_cold
     - +0.0008
     - alpha, code 3
   * - fs_cold
     - +0.0008
     - alpha, code 3

The cell measures 100.57 um by 15.64 um (1572.9 um2), and Magic extracts 146.7 fF of wiring
capacitance. Mismatch was not simulated for this row.
