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
     - ``raisize tables --lib lvt --vdd 1.2`` writes the device tables at every corner, and
       ``make study-op`` gives the stack and its window at every corner (see R12). The stack cell
       is not built yet (``unbuilt:cell:vbias``), and the supply bench that prints VBIAS at
       every corner belongs to ``schmitt:spec:supply_current``. The divider bench holds sum and
       dump at 0.15 V, inside the window.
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

Second review of the plan
-------------------------

A second review read the plan and the specification and raised three cases. The first two were
checked against the plan's own figures by arithmetic and hold; they were not simulated, because A1,
M3 and their benches do not exist yet. The third concerns the divider cell, which exists, and it
was simulated on that cell.

1. **A1 cannot feed M3 in overload.** With out low, code 7 and an input of -15 uA, A1 must
   source 25 uA through M3 while the plan gives its class-A output 18 uA, so X falls below
   VBIAS and out can oscillate during the reset excursion of the delay bench. The rule taken into
   A1's description: the input range is +/-1.5 IREF, and A1's output sources at least 25 uA at
   every corner (project row ``a1_source_current``). The delay bench counts the crossings of out
   in every step and every excursion, and the row ``delay_crossings`` allows exactly one. Not
   built yet: A1 and the delay bench are on the pending list.

2. **Centre shift is judged at tt only.** The plan's R3 of 5 kOhm at ff_cold gives gms3 of
   200 uS, and with the offsets of the budget the centre moves by 1.29 uA at 3 sigma there,
   against 1.0 uA. The project row ``centre_shift_corners`` runs the 40 seeds of the centre bench
   at every corner. The offset budget must be met at ff_cold, either with R3 held up by a replica
   gate drive or with smaller input offsets, and is settled with the operating point. Not built
   yet: the centre bench and A1 are on the pending list.

3. **Ladder switching charge opposes the trip.** When out switches, the enable-gated devices of
   both ladders (7 per ladder, 56 um2 of gate at W = 4 um and L = 2 um) move their channel charge,
   and at unequal codes the two ladders do not cancel at sum. ``make study-charge``
   (``benches/study/divider_charge.sp``, on the extracted ``mocd3`` with sum and dump held at
   0.15 V and 1 ns enable edges) measured the charge that reaches sum:

   .. list-table:: Charge into sum at one enable edge, in fC
      :header-rows: 1

      * - Corner
        - a = 7, b = 0, rising trip
        - a = 7, b = 0, falling trip
        - a = 0, b = 7, rising trip
        - a = 0, b = 7, falling trip
        - a = b = 7, rising trip
      * - tt
        - -118.8
        - +241.0
        - +229.2
        - -105.0
        - +76.8
      * - ss_hot
        - -78.7
        - +225.2
        - +197.0
        - -54.3
        - +82.0
      * - ff_cold
        - -153.8
        - +266.0
        - +262.2
        - -147.2
        - +75.6
      * - sf_cold
        - -92.7
        - +194.3
        - +181.6
        - -81.0
        - +61.9
      * - fs_cold
        - -71.2
        - +179.2
        - +164.2
        - -57.1
        - +65.4

   A hand estimate of the rising trip at a = 7, b = 0 (half of the alpha ladder's channel charge
   of 8.5 fF/um2 x 56 um2 x 0.7 V, less the seventh of the beta ladder's half that reaches sum
   through its terminating switch) gives about -140 fC, against -119 fC simulated at tt. On the
   plan's 400 fF at X, the charge at unequal codes moves X by 0.14 V to 0.67 V, far more than the
   review assumed, because the ladder gate area is near three times its figure. The a = b = 7
   column depends on the feed model: a disabled source-side feed rests near VDD and a disabled
   sink-side feed at 0 V, so the two ladders start from different node voltages and do not cancel. The trip and delay benches must
   run a = 7 with b = 0 and a = 0 with b = 7 at every corner, and the rows ``trip_crossings`` and
   ``delay_crossings`` allow one crossing of VDD/2 per trip. Still open: whether A1 absorbs the
   charge, or the block needs charge-cancelling devices at sum, is settled with the whole block,
   and the rows stay on the pending list under ``schmitt:spec:*``.

Review of the divider landing
-----------------------------

The review of the divider landing raised R12 to R20, and a review of the third plan R21 to R25.
The table below covers the findings on the operating point. The others are not in the table yet;
the parts that they concern are on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 8 44 42

   * - Finding
     - Severity
     - Fix or reason for none
     - Covered by
   * - R12, the VBIAS stack sat in deep triode
     - high
     - A narrow, long stack whose top device saturates, fed by a PMOS mirror that drops out. The
       study chose 0.42/4 um: VBIAS of 137.0 mV (fs_cold) to 214.1 mV (ff_cold) at 1.35 uA to
       6.01 uA, inside [VBIAS_MIN, VBIAS_MAX] at every corner.
     - ``make study-op`` (``benches/study/operating_point.sp``, figures ``stack.*``,
       ``vbias_max.*`` and ``window.*``), reported in ``doc/operating_point.rst``. The stack cell
       and its bench are not built yet (``unbuilt:cell:vbias``).
   * - R13, R3's corner spread made two rows exclusive
     - high
     - M3's gate comes from a servo that holds ten copies of M3 in series, placed across D, to a
       ``res_high_po`` resistor. With an ideal servo amplifier R3 spans 4.17 kOhm (ff_cold) to
       6.00 kOhm (ss_hot), 1.44:1, of which the resistor gives 1.41:1.
     - ``make study-op`` (figures ``m3.*``). The trade-off in ``doc/operating_point.rst``
       (figures ``tradeoff.*``) shows that with this R3 the opening row is still at risk, from
       the divider's capacitance at X. The servo and M3 cells are not built yet
       (``unbuilt:cell:m3``).
   * - R14, 8 kOhm cannot carry IREF at the cold corners
     - high
     - R3 of 5 kOhm. M3 of 4.8/1 um carries at least 16.9 uA with Y at VDD (sf_cold and fs_cold),
       and Y at rest with Q high stays at least 99 mV above ground.
     - ``make study-op`` (figures ``m3.current_y_at_vdd_ua`` and ``m3.y_rest_beta_mv``).
