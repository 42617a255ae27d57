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
     - ``make study-gbw`` (outside CI) probes A1 in its loop through M3 and C_X at tt, ss_hot
       and fs_cold, and the rows ``a1_gbw`` and ``a1_phase_margin`` hold A1 on its schematic in
       ``signoff run signoff/schmitt.toml`` (``doc/amp.rst``). The folded A1 reaches only 4.3 MHz
       to 6.4 MHz, so the loop is slow rather than underdamped (54 to 55 degrees in the loop),
       and ``a1_gbw`` is open. A1's own input puts about 1 pF on X, so the loop's feedback pole
       is at 13 MHz to 18 MHz rather than 49 MHz. A2 is not built yet (``unbuilt:cell:a2``,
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
       edge, come with the whole block; ``schmitt:spec:trip_error`` is pending).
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
   and the rows ``schmitt:spec:trip_crossings`` and ``schmitt:spec:delay_crossings`` stay on the
   pending list. The cell that followed keeps its ladder gates at VDD (R16), and its charge per
   edge is given in ``doc/mocd.rst``.

Review of the divider landing
-----------------------------

The review of the divider landing raised R12 to R20, and a review of the third plan R21 to R25.
The first table covers the findings on the operating point, and the second those on the divider
cell. R21 to R25 are not in a table yet; the parts that they concern are on the pending list.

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
       (``unbuilt:cell:m3``). ``make study-gbw`` measures R3 at zero VDS through the study's
       ideal servo at tt, ss_hot and fs_cold (4.97, 5.98 and 4.59 kOhm) with A1 in place, and
       the offset rows of A1 and A3 hold their part of the budget (``doc/amp.rst``).
   * - R14, 8 kOhm cannot carry IREF at the cold corners
     - high
     - R3 of 5 kOhm. M3 of 4.8/1 um carries at least 16.9 uA with Y at VDD (sf_cold and fs_cold),
       and Y at rest with Q high stays at least 99 mV above ground.
     - ``make study-op`` (figures ``m3.current_y_at_vdd_ua`` and ``m3.y_rest_beta_mv``).

The findings on the divider cell were repaired in the cell described in ``doc/mocd.rst``. Each
figure below comes from ``.ci/run`` on a clean clone of main (2026-12-25, folder ``/work/ci8``)
unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 44 42

   * - Finding
     - Severity
     - Fix or reason for none
     - Covered by
   * - R15, sum against dump moves the split
     - high
     - The divider bench prints the error of every code with sum 2 mV above and 2 mV below dump.
       The split moves by 0.08 LSB per mV at tt and code 0, but by 0.11 LSB per mV at the worst
       code (2) and by 0.19 LSB per mV at ff_cold. The budget's line of 0.08 LSB for 1 mV
       therefore holds at ff_cold only for about 0.4 mV; this is open, and is settled with A1
       and A3.
     - ``divider.error_sum_up_lsb`` and ``divider.error_sum_down_lsb`` in
       ``signoff run signoff/schmitt.toml``, listed in ``doc/mocd.rst``. No row holds them yet.
       X against D is Vos1 less Vos3: the rows ``a1_offset`` and ``a3_offset`` (sigma of 40
       seeds at tt, 0.642 mV and 0.959 mV) and ``a1_systematic_offset`` and
       ``a3_systematic_offset`` (0.14 mV to 0.28 mV each, agreeing within 0.015 mV at every
       corner), all met on the schematics (``doc/amp.rst``).
   * - R16, enabling a ladder by its gates kicks X
     - high
     - Every ladder gate is at VDD, and the enable acts on the bit switches and the terminating
       pair, so a disabled ladder sends every branch to dump. The charge into sum per edge fell
       from -154 fC to +266 fC to -90 fC to +92 fC at unequal codes, and to 4.4 fC or less at
       equal codes. What remains is the switches' own channel charge, which A1 must absorb.
     - ``tests/ladder.rs`` (every code of 1 to 6 bits, a disabled ladder, gates at VDD) and
       ``make study-charge`` at every corner, listed in ``doc/mocd.rst``. The kick at X with A1
       in place waits for the whole block (``schmitt:spec:delay_crossings``).
   * - R17, capacitance-only extraction hid the bus resistance
     - medium
     - Every cell is extracted with ``parasitics = "rc"``. Sum and dump leave at the row centre on
       met2. The two ladders agree within 0.0005 LSB at every corner, and the worst error is
       +0.0101 LSB (alpha, ff_cold).
     - ``divider_error`` in ``signoff run signoff/schmitt.toml``, and the test
       ``gds_reads_back_with_shapes_and_labels`` (ports either side of the centre).
   * - R18, an accepted IREF wrote a cell that fails DRC
     - medium
     - Units wider than 10 um are split into fingers, and every terminal has two cuts. The edges
       of the accepted range are signed off in CI.
     - ``make signoff-edges`` (mocd1 and mocd6 at 10 uA, mocd3 at 1 uA and 100 uA: lock, drc,
       lvs, pex, lef), and the tests of ``tests/cli.rs`` just past each limit.
   * - R19, a met row could break without failing CI
     - high
     - The pending list names each unmet row. The fault ``divider_unit_mismatch`` widens the
       alpha MSB branch's unit device by 20% and must fail ``divider_error``.
     - The faults check of ``signoff run signoff/schmitt.toml``: the fault fails
       ``divider_error`` at every corner (0.177 LSB to 0.190 LSB).
   * - R20, sign-off judged a stale view
     - medium
     - ``raisize schmitt`` writes its views into a new folder and puts it in place of
       ``OUT/schmitt/`` whole, so the folder holds only the last set, and a refused run leaves
       the earlier set as it was.
     - ``a_new_bit_count_leaves_only_its_own_views``,
       ``a_folder_in_place_of_a_view_is_refused_and_nothing_changes`` and
       ``a_refused_value_leaves_the_earlier_views`` in ``tests/cli.rs``.
