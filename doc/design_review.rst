.. ============================================================================
.. design_review.rst    findings on the plan and where each is covered
.. ============================================================================

=========================================
ptat_bias design review
=========================================

1. Findings of the first review
===============================

The plan was read by three reviewers, each hunting one kind of failure, and
nothing was simulated for it. The table below holds each finding with its
severity, the fix taken into the design, and the test or run that covers it.
A finding whose test belongs to a part not built yet names the row of
``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - At the 6.70 um cell pitch the PNP collector rings stand 0.26 um apart,
       under diff/tap.3. At the kit's 6.44 um step they merge into one closed
       p+ loop, so DRC and LVS stay clean with the outer ring deleted.
     - serious
     - Units at the 6.44 um step. The guard-ring check counts only tap drawn
       in the primitive's own geometry, wholly outside the kit cell outlines
       and at least 0.27 um from them.
     - Built. DRC of pnp_array in signoff; ``tests/test_guard_ring_check.py``
       with the kit rings alone and with the outer ring removed from a fresh
       build, both failing; the fault ``guard_ring_deleted``, under which DRC
       and LVS of pnp_array still pass.
   * - DR-2
     - The start-up fault leaves the ramp bench without a crossing, which
       voids the run. The all-off state is not a clean DC solution.
     - serious
     - A zero-state transient bench from PG = PC = VDD. The ramp bench prints
       its window length when no output crosses 90 %. A second fault entry
       aims the same patch at ``startup_time``.
     - Not built. Pending rows ``ptat_bias:spec:zero_state_escape``,
       ``ptat_bias:spec:startup_time``, ``oshprim:fault:startup_removed`` and
       ``oshprim:fault:startup_removed_ramp``.
   * - DR-3
     - The clean dVBE error is +1.2 to +1.4 % at equal emitter currents, so
       the 1:7 fault reads only 0.2 points past the 5 % limit.
     - serious
     - The hand analysis models VAR, ISE and NE. The error is centred with a
       2.4 % larger Q2-side source. The array gets its own 2 % row and a
       second fault entry.
     - Array part built. The row ``pnp_array_dvbe`` and the fault
       ``pnp_one_to_seven_array`` in signoff; ``tests/test_analysis.py``
       holds the predicted 1:7 reading at least 1 point past the array's
       limit. The core part is not built: pending rows
       ``ptat_bias:spec:dvbe_error``, ``oshprim:fault:pnp_one_to_seven`` and
       ``oshprim:analysis:hand_analysis``.
   * - DR-4
     - At 1.62 V, -40 C, ss a fixed cascode gate has no window, and a PC
       generator fed from the core current rests at VDD when all is off.
     - serious
     - PC from a long diode-connected pfet_01v8_lvt fed from the tail bias,
       pulled down by the start-up path too.
     - Not built. Pending rows ``ptat_bias:spec:line_sensitivity``,
       ``ptat_bias:spec:zero_state_escape`` and
       ``oshprim:analysis:hand_analysis``.
   * - DR-5
     - With 50 um2 units the true 3 sigma of output mismatch is 3.0 % at
       -40 C, and the first lock sampled only tt at 27 C.
     - serious
     - Mismatch rows locked at every corner and temperature. Units of about
       150 um2 at gm/ID near 6 /V.
     - Not built. Pending rows ``ptat_bias:spec:output0_mismatch`` to
       ``ptat_bias:spec:output3_mismatch`` and ``oshprim:primitive:mirror``.
   * - DR-6
     - Several pF of MIM on PG make start-up miss 20 us at -40 C, ss.
     - serious
     - At most 1 pF of MIM on PG, further tiles on PC. The start-up device
       stays on to 40 % of the tail current and sinks at least 1.3 uA.
     - Not built. Pending rows ``ptat_bias:spec:startup_time`` and
       ``oshprim:primitive:mim_tile``.
   * - DR-7
     - A check that reads layouts finds none on a clean checkout, and in a
       fault's copy it reads the clean build.
     - moderate
     - ``make views`` writes the .mag and GDS of every cell from the
       generator's Magic session and the extracted netlists through
       ``signoff extract``. The configuration reads each layout from
       ``build/gds``.
     - Built. ``tests/test_guard_ring_check.py`` builds pnp_array afresh;
       the fault ``guard_ring_deleted`` has ``make views`` as its build.

2. Cases of the second review
=============================

The second review read the plan and the specification and simulated
nothing. Both of its cases hold for the plan as written. The parts that they
bear on are not built yet, so no simulation could show them, and each rule is
carried in the reason of a pending row until its part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - case
     - rule taken into the design
     - covered by
   * - SR-1
     - No binding row measures the output current. A 10 mV systematic OTA
       offset keeps VEB(1x) - VEB(8x) near 53.8 mV while R sees 63.8 mV, so
       every output gives about 1.19 uA and every locked row still passes.
       A wrongly sized R passes in the same way.
     - Project rows on the extracted cell for each output near 1.0 uA at
       tt, 27 C, and for V(S2) - V(E2) against (kT/q) ln 8 at every corner
       and temperature.
     - Not built. Pending row ``ptat_bias:spec:dvbe_error``, whose reason
       carries the rule.
   * - SR-2
     - Self-start is only tested at 1.8 V. A start-up path that pulls PC
       only to 1.05 V starts the cell at 1.8 V and can stall at 1.62 V.
     - The zero-state and start-up benches also run at 1.62 V and 1.98 V
       over every corner and temperature, as project rows with the same
       limits.
     - Not built. Pending rows ``ptat_bias:spec:startup_time`` and
       ``ptat_bias:spec:zero_state_escape``, whose reasons carry the rule.

3. Figures of the built parts
=============================

The table below compares the dVBE error of pnp_array from the hand analysis
(``python -m oshprim.analysis``, which reads the kit's model card) with the
array's own bench in the signoff run of ``make test`` (report in
``build/signoff/ptat_bias/report.json``). The first review expected +1.2 to
+1.4 % at equal emitter currents. Both the hand analysis and the bench give
slightly less when cold, which leaves more room under the 2 % row.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - hand analysis
     - signoff bench
     - limit
   * - clean array, least to greatest over tt, ss, ff and -40, 27, 125 C
     - +1.12 to +1.33 %
     - 1.12 to 1.32 %
     - 2 %
   * - clean array, tt, 27 C
     - +1.189 %
     - 1.187 %
     - 2 %
   * - clean array over mismatch, mean +- 3 sigma of 30 samples at each
       corner and temperature (stretch row ``pnp_array_dvbe_spread``)
     - not computed
     - +0.30 to +2.00 %
     - none
   * - fault ``pnp_one_to_seven_array``, least to greatest
     - -5.18 to -5.38 %
     - 5.18 to 5.38 %
     - must exceed 2 %

The mismatch spread is widest at -40 C, where the upper bound of mean plus
3 sigma reaches 1.95 to 2.00 % at the three corners. The row gates nothing,
but it shows that Q1 and Q2 mismatch moves the PTAT current by up to about
0.8 % on its own (3 sigma), which the core's output_spread row will include.

The split of the clean error at tt, 27 C in the hand analysis is +0.71
points from VAR, +0.31 from ISE and NE, +0.10 from IKF, +0.09 from NF and
-0.06 from BF, with the series resistances below 0.01 points each.
