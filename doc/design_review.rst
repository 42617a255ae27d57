Design review table
===================

The design review of the first plan raised eleven findings, R1 to R11. The table gives, for each,
the fix taken into the plan and the test or run of this project that covers it. "Not built yet"
means that the part the finding concerns does not exist; that part has its row on the pending list
(``signoff/pending``) and the finding stays open with it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 44 42

   * - Finding
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1, VBIAS of 0.35 V cannot be built
     - high
     - The block is designed around a VBIAS of 0.1 V to 0.2 V. A1, A2 and A3 get PMOS input
       pairs folded into NMOS sinks, and the window of every stacked device comes from
       ``raisize tables`` at ss_hot, fs_cold and sf_cold.
     - Not built yet (``unbuilt:tables``, ``unbuilt:cell:vbias``; the supply bench that prints
       VBIAS at every corner belongs to ``schmitt:spec:supply_current``). The divider bench
       already holds sum and dump at 0.15 V, inside the window.
   * - R2, dump currents move VBIAS
     - high
     - The dump terminals go to a node D of their own, held at VBIAS by the buffer A3, which
       sources and sinks at least IREF.
     - The divider cell ``mocd3`` has sum and dump as separate ports, and the divider bench
       measures the split with both held by their own sources. A3 and the bench figure of the
       VBIAS change between the two states are not built yet (``unbuilt:cell:schmitt3``).
   * - R3, a plain reference mirror misses the trip budget
     - high
     - VDS-matched references: the reference current runs through a replica of the enabled
       ladder whose top a servo holds at the sum potential, and the sink or source shares the
       replica's gate.
     - Not built yet (``unbuilt:cell:schmitt3``, ``schmitt:spec:trip_error``). The ladder's own
       share of the budget, the division error with an ideal feed, is held to 0.05 LSB by the
       project row ``divider_error``.
   * - R4, the A1 loop through M3 misses the opening budget
     - high
     - The loop is budgeted with its second-order transfer function, in which A1's delay is at
       least R3 C_X, and R3, the input pair area and A1's unity-gain frequency are settled
       together on the schematic. A2 is a cascade of low-gain wideband stages.
     - Not built yet (``unbuilt:cell:a1``, ``unbuilt:cell:a2``, ``unbuilt:study:gbw``,
       ``schmitt:spec:opening_error``).
   * - R5, M3 leaves the triode region below IREF
     - high
     - M3 is built from at least 1.5 copies of the stack's top device, with its L and gate, and
       the delay bench starts every step from rest.
     - Not built yet (``unbuilt:cell:m3``, ``schmitt:spec:trip_delay``).
   * - R6, the halved M3 cannot fail the trip-point row
     - high
     - The fault and the design stay. The trip bench prints dY/dIIN before each trip
       (``trip.r3_kohm``), and a project row bounds it, so the halved M3 fails there. The
       trip-point row itself cannot see this fault.
     - Not built yet (``unbuilt:fault:m3_half_width``; the trip bench and its row come with the
       whole block).
   * - R7, the planted faults did not rebuild
     - high
     - Every ``[[fault]]`` entry has ``build = "make layout"`` with relative paths, so signoff's
       copy is rebuilt from the patched source.
     - The faults check of ``signoff run signoff/schmitt.toml``: ``metal_spacing_cut`` is caught
       by DRC (m1.2) and ``mocd_switch_short`` by LVS of ``mocd3``.
   * - R8, falling-edge signs
     - medium
     - The opening is printed positive when the switch is late on both edges, and the trip error
       is taken against +alpha IREF rising and -beta IREF falling.
     - Not built yet (the trip and sine benches, with the bench test on a synthetic falling
       edge, come with the whole block under ``schmitt:spec:*``).
   * - R9, benches that fail on a good block
     - medium
     - Every step follows a reset excursion past the opposite trip (1.5 IREF), a return to zero
       and a settle. Supply current is read from a transient after a reset into each state.
     - Not built yet (``schmitt:spec:trip_delay``, ``schmitt:spec:supply_current``).
   * - R10, the epsilon study cannot agree within 25%
     - medium
     - Equation (10) is compared with a study netlist in which an ideal comparator replaces A2,
       and the whole block is printed beside equation (9).
     - Not built yet (``unbuilt:study:epsilon``).
   * - R11, the current budget left out a branch
     - medium
     - The budget includes the PMOS reference branch, A3 and the replica servos: 103 uA at tt
       against 120 uA.
     - Not built yet (``schmitt:spec:supply_current``).
