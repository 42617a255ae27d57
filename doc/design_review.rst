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
       measures the split with both held by their own sources. The landed A3 does not meet the
       fix, because it oscillates while it sources IREF and lets D rise while it sinks it
       (``doc/amp.rst``, ``schmitt:spec:a3_phase_margin``). The bench figure of the VBIAS change
       between the two states is not built yet (``unbuilt:cell:schmitt3``).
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
     - ``make study-gbw`` (on the tree of 974fb2b, 2026-12-25) probes A1 in its loop through M3
       and C_X at tt, ss_hot and fs_cold. Since 5d374ab ``make test`` runs the probe and
       ``tests/gbw_probe.rs`` holds its design and doubled copies in CI. The rows ``a1_gbw`` and ``a1_phase_margin``
       hold A1 on its schematic in ``signoff run signoff/schmitt.toml``, as run by ``.ci/run`` on
       a clean clone of main at 974fb2b (``doc/amp.rst``). The folded A1 reaches only 4.3 MHz
       to 6.4 MHz, so the loop is slow rather than underdamped (54 to 55 degrees in the loop),
       and ``a1_gbw`` is open. A1's own input puts about 1 pF on X, so the loop's feedback pole
       is at 13 MHz to 18 MHz rather than 49 MHz. A2 is not built yet (``unbuilt:cell:a2``,
       ``schmitt:spec:opening_error``). Since 4e9d8bf ``make test`` runs ``make study-epsilon``,
       the loop through M3 and the extracted divider alone under a sine
       (``doc/epsilon.rst``). With an integrator of 29 MHz in A1's place it gives 2.22% and
       2.26% at 1 MHz at ss_hot on the chosen divider, within 3% of equation (10), and
       ``tests/epsilon_study.rs`` holds every edge within 25% of it. A1 of the day chatters at
       every trip in the same loop, and no figure is measured (known miss
       ``a1_of_the_day_switches_once_an_edge_in_its_loop``).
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
     - Partly covered. ``make study-epsilon`` (since 4e9d8bf in ``make test``) runs the A1 loop
       with an ideal comparator in A2's place and prints each edge beside equation (10) at the
       probe's GBW (``doc/epsilon.rst``). With an integrator in A1's place every edge on the
       chosen divider agrees within 25% where epsilon passes 1%, which
       ``tests/epsilon_study.rs`` holds. A1 of the day gives no figure, because its loop
       chatters at every trip (known miss). The whole block beside equation (9) waits for the
       block (``schmitt:spec:opening_error``, ``unbuilt:cell:schmitt3``).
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

   A hand estimate of the rising trip at a = 7, b = 0 (half of the alpha ladder's channel charge of
   8.5 fF/um2 x 56 um2 x 0.7 V, less the seventh of the beta ladder's half that reaches sum through
   its terminating switch) gives about -140 fC, against -119 fC simulated at tt. On the plan's 400
   fF at X, the charge at unequal codes moves X by 0.14 V to 0.67 V, far more than the review
   assumed, because the ladder gate area is near three times its figure. The a = b = 7 column
   depends on the feed model: a disabled source-side feed rests near VDD and a disabled sink-side
   feed at 0 V, so the two ladders start from different node voltages and do not cancel. The trip
   and delay benches must run a = 7 with b = 0 and a = 0 with b = 7 at every corner, and the rows
   ``trip_crossings`` and ``delay_crossings`` allow one crossing of VDD/2 per trip. Still open:
   whether A1 absorbs the charge, or the block needs charge-cancelling devices at sum, is settled
   with the whole block, and the rows ``schmitt:spec:trip_crossings`` and
   ``schmitt:spec:delay_crossings`` stay on the pending list. The cell that followed keeps its
   ladder gates at VDD (R16), and its charge per edge is given in ``doc/mocd.rst``.

Review of the divider landing
-----------------------------

The review of the divider landing raised R12 to R21. The first table covers the findings on the
operating point, and the second those on the divider cell. R21, the guard-ring finding, is in the
table of the next section with the findings of the third plan.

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
       (``unbuilt:cell:m3``). ``make study-gbw`` on the tree of 974fb2b measures R3 at zero VDS
       through the study's ideal servo at tt, ss_hot and fs_cold (4.97, 5.98 and 4.59 kOhm)
       with A1 in place. The offset rows of A1 and A3 hold their part of the budget in
       ``.ci/run`` at 974fb2b (``doc/amp.rst``).
   * - R14, 8 kOhm cannot carry IREF at the cold corners
     - high
     - R3 of 5 kOhm. M3 of 4.8/1 um carries at least 16.9 uA with Y at VDD (sf_cold and fs_cold),
       and Y at rest with Q high stays at least 99 mV above ground.
     - ``make study-op`` (figures ``m3.current_y_at_vdd_ua`` and ``m3.y_rest_beta_mv``).

The findings on the divider cell were repaired in the cell described in ``doc/mocd.rst``. Each
figure below comes from ``.ci/run`` on a clean clone of main at 9f302c6 (2026-12-25) unless
another run is named.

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
       corner), all met on the schematics in ``.ci/run`` on a clean clone of main at 974fb2b
       (2026-12-25), as ``doc/amp.rst`` gives them.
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

Guard rings and the review of the third plan
--------------------------------------------

R21 is the last finding of the divider landing, and the review of the third plan raised R22 to
R25. Each concerns a part that is not built yet, such as the guard-ring check, A2, the servo of
the constant R3 or the references and their servos, and all five are open. Where the
operating-point study already measures part of a finding with ideal amplifiers, the table says
what it shows. That study is ``make study-op`` of 2026-12-25, as ``doc/operating_point.rst``
gives it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 44 42

   * - Finding
     - Severity
     - Fix or reason for none
     - Covered by
   * - R21, a guard ring can lose a side unseen
     - medium
     - The project's guard-ring check reads the GDS and confirms a closed p-tap ring, with its
       cuts, around M3 and around the divider row. Its tests include a ring side removed
       together with its cuts, a layout that DRC and LVS both pass. The check comes with the M3
       layout.
     - Open. The layout work of the bias cells brings the check with its tests, and CI then runs
       it on each layout that it builds. The pending row is ``unbuilt:check:guard_ring``. The
       ring of ``mocd3`` passes DRC and LVS in ``.ci/run`` at 9f302c6, and by this finding those
       two checks cannot see a side removed with its cuts.
   * - R22, A2's input capacitance at Y breaks A1 or the budgets
     - high
     - C_Y is a line of the budget. The third plan gave A2's Y-side device about 250 um2 and C_Y
       about 0.3 pF. After R27 the fourth plan takes 380 um2 and 0.6 pF, and A1's bench load at
       Y is at least what Y carries in the block.
     - Open. The A2 work measures A2's input capacitance at Y at every corner, and A1's rows are
       then rerun with it. Until then the composite A1 work loads Y with 0.6 pF. The pending
       rows are ``unbuilt:amp``, ``unbuilt:cell:a2`` and ``schmitt:spec:opening_error``. The
       landed A1 benches and ``make study-gbw`` load Y with 300 fF (``.ci/run`` and the study on
       the tree of 974fb2b, ``doc/amp.rst``), half of the fourth plan's figure.
   * - R23, the beta reference was still a plain mirror
     - high
     - The pin current runs straight through the alpha replica. The beta replica is drained by a
       second copy of the alpha replica and sink on the alpha gate, and a servo sets the PMOS
       source so that this copy sits at the potential of X (of X_F in the fourth plan). The
       stack feed comes from a branch that the pin current forces.
     - Open. The bias-circuit work builds both references with their servos and a bench of the
       alpha sink and the beta source at code 7 at every corner, held to 0.15 LSB. The pending
       rows are ``unbuilt:cell:schmitt3`` and ``schmitt:spec:trip_error``. ``make study-op``
       shows the alpha side with an ideal servo. The VDS-matched sink is within 0.0009 LSB at
       every corner, against -0.52 LSB to -1.06 LSB for a plain mirror. The beta scheme of the
       fix has not been simulated in this project.
   * - R24, the constant-R3 servo had no amplifier current and no offset budget
     - high
     - The servo amplifier is two-stage or folded with 1.5 uA, and its input pair sits in its own
       well at about 2 mV of sigma or less (150 um2 a device after R27). Its offset is carried
       in the R3 window. The replica and resistor currents return into D, at A3's sense point
       in the fourth plan.
     - Open. The bias-circuit work builds the m3 cell with its two-stage servo amplifier, its
       start-up path and its offset under 40 seeds, and a project row holds R3 at every corner.
       The pending row is ``unbuilt:cell:m3``. With an ideal servo amplifier ``make study-op``
       gives R3 of 4.17 kOhm to 6.00 kOhm with M3's gate at least 123.9 mV inside
       VDD - 0.1 V, and 1.1% of R3 per mV of servo offset at the smallest replica drop (90.5 mV
       at ff_cold). It does not show what a real servo amplifier can reach.
   * - R25, the reference servos were missing from the offset budget
     - high
     - Each reference servo has its own line in the offset budget, with a folded input pair of
       1.5 mV or less (about 100 um2 a device, 150 um2 after R27). ``centre_shift_corners`` is
       named with the opening row as the tightest figure of the block.
     - Open. The bias-circuit work sizes the servo pairs by the hand model with their loads and
       gives their offset under 40 seeds beside it. The pending rows are
       ``schmitt:spec:centre_shift``, ``schmitt:spec:centre_shift_corners`` and
       ``unbuilt:study:offset``. ``make study-op`` measured the VDS-matched alpha sink at 0.03%
       to 0.27% of IREF per mV of servo offset, below the 0.3% to 0.45% of the finding. The
       sink's mismatch was left out of that study.

Review of the fourth plan
-------------------------

The review of the fourth plan raised R26 to R30. One reviewer read the plan with the
specification, the earlier records and the notes of the landed parts, and ran small decks on
the landed A3, the ``mocd3`` schematic and M3 at its operating-point gates. R31 did not come
from the reviewer. It came from a loop-opening study made at that review, which ran the landed
A1, M3 at its servo's operating point, the extracted ``mocd3`` and an ideal comparator at tt and
ss_hot. The same study then checked the fixes of R29 and R31 with an ideal A1 whose output swing
was limited. Their decks are not in this repository, and the table does not count their figures
as runs of this project.

R27, R28, R29 and R31 are partly built with the composite A1, and R26 and R30 are open. The table
names the work that will build each fix by what it builds, and the rows of ``signoff/pending`` that
stand for it until then. Where a landed run already measures part of a finding, the table names the
run and what it shows.

.. list-table::
   :header-rows: 1
   :widths: 6 8 44 42

   * - Finding
     - Severity
     - Fix or reason for none
     - Covered by
   * - R26, D steps at every output edge and the loop chatters
     - high
     - D carries a MOS capacitor of about 10 pF, which A3 uses as its dominant pole. The step
       then moves D by about 1 mV per ns of A3's response, against a chatter threshold near
       110 mV, and A3 brings D back within 0.3 mV before the next edge. The benches count the
       crossings at a = b = 0, 3, 6 and 7 at every corner, and a project row holds D's
       recovery.
     - Open. The dump-node work builds D's MOS capacitor, A3 on X_F, the edge bench that counts
       crossings at those codes and the project row for D's recovery. The pending rows are
       ``schmitt:spec:trip_crossings``, ``schmitt:spec:delay_crossings`` and
       ``unbuilt:cell:schmitt3``, and the row for D's recovery is not written yet. No project
       run has measured D at an edge. The reviewer's deck used the landed A3, whose GBW is
       1.98 MHz to 2.78 MHz with 1 pF at D (``.ci/run`` at 974fb2b, ``doc/amp.rst``). The
       divider note agrees that code 7 is blind to dump. Its split does not move with sum 2 mV
       off dump (``.ci/run`` at 9f302c6, ``doc/mocd.rst``). The loop study that checked
       R29 and R31 held D ideal and does not bear on R26.
   * - R27, the offset budget understated its own pairs
     - high
     - Every pair is sized by the hand model with its loads, for 0.83 uA at 3 sigma at 250 uS.
       The aux of A1 takes 1,700 um2 a device, A2's Y-side device 380 um2 and each servo
       150 um2. C_Y stays 0.6 pF.
     - Partly built. The composite A1 sizes its aux pair and loads by the hand model with the
       loads: the loads sit in weak inversion as the pair does and take a share near the pair's,
       so the split of least area is 2000 um2 a pair device and 1440 um2 a load for 0.444 mV.
       The sign-off's 40 seeds at tt give 0.349 mV and 200 seeds of another draw 0.373 mV
       (``.ci/run`` at a47367f and ``make study-a1-offset``, ``doc/amp.rst``), 16% to 21%
       below the model, as the first A1's were. A2's pair and the servo pairs are not built. The
       pending rows are ``schmitt:spec:centre_shift``, ``schmitt:spec:centre_shift_corners``,
       ``unbuilt:cell:a1``, ``unbuilt:amp``, ``unbuilt:cell:a2`` and ``unbuilt:study:offset``.
   * - R28, the loop's stability rule dropped a pole
     - high
     - The Miller zero of the main amplifier is nulled, the loop is budgeted on its three poles,
       and C_X comes down to 450 fF with ladder units of about 2.5 um2. A project row asks
       40 degrees inside the loop at every corner. ``a1_gbw`` stays at 49 MHz. After a
       feasibility study at the review, the budget takes A1 at 29 MHz at ss_hot (5.5 ns) and A2
       at 4.5 ns, for an epsilon of 4.2% at ss_hot.
     - Partly met. The composite's Miller zero is nulled by a resistor, and the row
       ``a1_loop_phase_margin`` (``benches/amp_a1_loop.sp``, 386.5 fF at X, 600 fF at Y) reads
       52.1 to 82.9 degrees with no current through M3 (``.ci/run`` at a47367f). With current
       forced into X it falls below 40 degrees at sf_cold (15 uA) and ff_cold (25 uA), in a copy
       of the loop bench on the netlists of 4ebe26b (outside CI, ``doc/amp.rst``). The plan's
       three poles with the probe's GBW, the predicted p2, R3 and C_X give 71.5 degrees at tt
       against 65.7 measured, which ``tests/predicted.rs`` holds within 10 degrees. The
       composite's GBW is 14.6 MHz to 24.2 MHz open loop and 8.5 MHz to 17.0 MHz read in its
       loop, against the 29 MHz that the budget takes at ss_hot, so the opening row's A1 share is
       missed (epsilon 5.9% to 19.0% at 1 MHz at ss_hot in ``make study-epsilon``,
       ``doc/amp.rst``). ``a1_gbw`` stays pending after three attempts with the composite.
       ``unbuilt:study:gbw`` stays open, because the hand model of the GBW lands 30% to 47% above
       the probe. The pending rows are ``schmitt:spec:a1_gbw``,
       ``schmitt:spec:a1_gbw/schematic``, ``schmitt:spec:opening_error``, ``unbuilt:study:gbw``
       and ``unbuilt:fault:cc_quadrupled``.
   * - R29, the aux integrator settles on the clipped mean of X
     - high
     - A clamp from Y to X keeps A1 in its range to 2.5 IREF. It is a diode-connected
       ``nfet_01v8_lvt`` of about 2/1 um, off below about 0.3 V. A study runs the 1 MHz sine at
       sf_cold and fs_cold with the aux's capacitor scaled down until its loop settles, and
       holds the trips within 0.05 LSB of the slow-ramp ones. The next lever is to freeze the
       aux near a rail.
     - Partly built. The clamp (2/1 um) is in A1's netlist. With 25 uA drawn out of X it takes
       3.7 uA to 8.7 uA and X stays within 0.054 mV of VBIAS at every corner, and at rest it
       leaks 81.7 pA at ss_hot (``benches/amp_a1_range.sp``, ``.ci/run`` at a47367f). Under
       the 1 MHz sine in ``make study-epsilon`` the composite does not reach the clamp in time,
       and X falls 18 mV to 26 mV below VBIAS at the low peak. ``make study-aux-signal`` (on
       the tree of 8ccc800) settles the aux on the mean of X_F under that sine at sf_cold and
       fs_cold, and the trips move by -0.49 to -0.64 LSB against the plan's 0.05 LSB, because X
       sits 4.2 mV to 4.8 mV above VBIAS on average (``doc/amp.rst``). The plan's form of the
       study, with the aux capacitor scaled down, cannot settle, because the aux then oscillates
       past its second pole (trials with plain ngspice). The next lever, the aux's tail switched
       off near a rail, was not tried. The pending rows are ``unbuilt:cell:a1``,
       ``schmitt:spec:opening_error`` and ``schmitt:spec:trip_error``.
   * - R30, the sum-against-dump line ignored its own measurement
     - medium
     - The budget line is 0.06 LSB for 0.3 mV of systematic X_F - D. A3 follows X_F and senses D
       at the dump port, and the servo currents return at that point. A project row holds
       X_F - D at rest at every corner.
     - Open. The dump-node work moves A3 onto X_F with its Kelvin sense, adds the X_F - D row
       and forces X_F - D to +0.3 mV and -0.3 mV at code 2 at tt and ff_cold. The bias-circuit
       work returns the servo currents at the sense point. The pending rows are
       ``schmitt:spec:trip_error``, ``schmitt:spec:a3_systematic_offset`` and
       ``unbuilt:cell:schmitt3``. The finding rests on a landed measurement. The divider note
       gives 0.11 LSB per mV at tt and 0.19 LSB per mV at ff_cold, both at code 2 (``.ci/run``
       at 9f302c6, ``doc/mocd.rst``), and no row holds those bench figures yet (R15). The landed
       A3 has 0.148 mV to 0.269 mV of offset without mismatch (``.ci/run`` at 974fb2b,
       ``doc/amp.rst``), but it follows VBIAS and is not the A3 of the fix.
   * - R31, A1's output floor leaves the loop open in the beta state
     - high
     - A1 holds X for IDIFF up to 2.5 IREF both ways. Upward the clamp of R29 takes the current,
       and downward A1's output sinks 25 uA with 50 mV to spare below the Y that M3 then needs.
       VBIAS_MIN becomes X - Y at 25 uA plus 50 mV (about 150 mV to 165 mV), and the stack is
       re-sized to raise VBIAS by about 40 mV. A project row holds X within 5 mV of VBIAS with
       25 uA into and out of X at every corner.
     - Partly met. The composite sinks 25 uA with Y down to 57.7 mV, through a booster that
       follows node A. With 25 uA into X the loop holds X within 0.02 mV of VBIAS at every
       corner, and with 25 uA out of X within 0.054 mV (rows ``a1_range_in`` and
       ``a1_range_out``, ``.ci/run`` at a47367f). By those figures VBIAS_MIN is 124.5 mV to
       159.1 mV, and the stack of today clears it by 7.7 mV (fs_cold) to 89.6 mV, less than the
       plan's 40 mV at fs_cold, ss_hot and sf_cold. The bias-circuit work re-sizes the stack. The
       loop holds X only at DC: at the sine's peaks and in the 10 ns reset step X leaves VBIAS by
       tens to hundreds of millivolts (``doc/amp.rst``). The pending rows are
       ``unbuilt:cell:a1``, ``unbuilt:cell:vbias``, ``schmitt:spec:trip_crossings`` and
       ``schmitt:spec:opening_error``, and the A1 rows until A1 is laid out.

The reviewer also found A2's 20 uA short for a folded first stage with a 1 ns cascade, and the
tail of the nulling pair in no line of the current budget. The plan now gives A2 22 uA and
counts the tail in A1's current, and ``schmitt:spec:supply_current`` holds the total once the
block exists. The review did not check the area in detail, the aux at power-up or the planted
faults beyond reading them. Those stay with ``schmitt:spec:area``, the start-up bench of the
bias-circuit work, ``unbuilt:fault:m3_half_width`` and ``unbuilt:fault:cc_quadrupled``.
