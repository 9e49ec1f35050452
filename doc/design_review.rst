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
     - Bank built. The 7.5 x 20 um unit runs at gm/ID = 6.06 /V at tt, 27 C
       and 1.0 uA (``studies/mirror_sizing/report.md``). The rows
       ``mirror_output0_mismatch`` to ``mirror_output3_mismatch``
       hold the extracted mirror bank at every corner and temperature
       over 30 samples, and ``tests/test_signoff_benches.py`` compares the
       sampled sigma with the Pelgrom figure at tt, 27 C. The rows of the
       whole cell are not built: pending rows
       ``ptat_bias:spec:output0_mismatch`` to
       ``ptat_bias:spec:output3_mismatch``.
   * - DR-6
     - Several pF of MIM on PG make start-up miss 20 us at -40 C, ss.
     - serious
     - At most 1 pF of MIM on PG, further tiles on PC. The start-up device
       stays on to 40 % of the tail current and sinks at least 1.3 uA.
     - Tile built: mim_tile is 499.9 fF, so two tiles on PG stay within
       1 pF, and its extracted capacitance meets the kit's model within 3 %
       (row ``mim_tile_capacitance``). The start-up row is not built:
       pending row ``ptat_bias:spec:startup_time``.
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
bear on are not built yet, so no simulation could show them. Each rule is now
a locked row of the specification, pending until its part exists.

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
     - Not built. The rules are the locked rows ``output_current`` and
       ``resistor_voltage_error``, pending as
       ``ptat_bias:spec:output_current`` and
       ``ptat_bias:spec:resistor_voltage_error``. The resistor itself is
       held to its hand figure by the rows of section 3.
   * - SR-2
     - Self-start is only tested at 1.8 V. A start-up path that pulls PC
       only to 1.05 V starts the cell at 1.8 V and can stall at 1.62 V.
     - The zero-state and start-up benches also run at 1.62 V and 1.98 V
       over every corner and temperature, as project rows with the same
       limits.
     - Not built. The rules are the locked rows ``startup_time_supply`` and
       ``zero_state_escape_supply``, pending as
       ``ptat_bias:spec:startup_time_supply`` and
       ``ptat_bias:spec:zero_state_escape_supply``.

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

The resistor and the MIM tile are compared with hand figures from the kit's
model equations (``oshprim/passives.py``) in the tables below. The bench
figures come from the signoff run of ``make test`` on the extracted netlists
with wire resistance, through ``oshprim.bench`` with the xhigh_po temperature
coefficient restored. The first table gives R of resistor_array, 1 uA forced
with its low end at 0.7 V, at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - temperature
     - hand, restored
     - bench, restored
     - bench, flat
     - flat against hand
   * - -40 C
     - 62.95 kOhm
     - 63.32 kOhm (+0.58 %)
     - 54.29 kOhm
     - -13.8 %
   * - 27 C
     - 53.71 kOhm
     - 54.07 kOhm (+0.68 %)
     - 54.33 kOhm
     - +1.2 %
   * - 125 C
     - 42.16 kOhm
     - 42.53 kOhm (+0.86 %)
     - 54.07 kOhm
     - +28.3 %

The extracted netlist adds about 0.36 kOhm of strap and head wiring, which the
hand figure leaves out. It is the whole of the error at each point, and it is
the same at tt, ss and ff because no corner of the specification sets the
kit's resistor or capacitor corner. Without the restoration the resistor
reads 13.8 % low at -40 C and 28.3 % high at 125 C, which the row
``resistor_array_resistance`` (2 %) catches.

The second table gives the mismatch and capacitance figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - hand
     - signoff bench
     - limit
   * - sigma of RA / RB - 1 of resistor_pair, 30 samples, tt, -40, 27 and
       125 C (stretch row ``resistor_pair_ratio_spread``)
     - 1.73, 1.86, 2.09 %
     - 1.44, 1.54, 1.73 %
     - none
   * - mim_tile capacitance at 1 MHz, every corner
     - 499.9 fF
     - 504.5 fF (+0.92 %)
     - 3 %
   * - mim_tile_2x2 capacitance at 1 MHz, every corner
     - 1999.6 fF
     - 2020.7 fF (+1.05 %)
     - 3 %

The sampled sigma of the pair is 17 % below the hand figure at every
temperature, within what 30 samples allow (about 13 % for one sigma). The
same seeds are drawn at each temperature, so the shortfall repeats. The MIM
excess is the metal4 to metal3 coupling that Magic extracts through the capm
plate, 4.6 fF in mim_tile with the single via3 column of its top plate.
