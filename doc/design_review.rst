Design review
=============

This table holds the faults that were found in the plan of the library before design work began. Each fault is given with its fix and with the bench, check or test that shows it fixed, or with its row in the pending list (signoff/pending) where that is not built yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The headroom window left out the shifter's sink current, which also flows through the load. At ss_cold with a swing of 0.75 V, a shift d of 0.1 V and a sink of a quarter of the tail, V_tail = 1.08 - 0.19 - 0.10 - 0.75 = 0.04 V. A chain with quarter-tail sinks gave VGS_off of +42 mV at ss and +133 mV at ss_cold.
     - The window counts k x swing, and the sink carries at most 10% of the tail current. VGS_on is taken in triode at VDS = d + VGS_off. cmlbuf_x1 uses a sink of 1/16 of the tail, a 6.5 kOhm shifter and a 40 um input pair.
     - The ``cmlbuf_x1_vgs_off`` and ``cmlbuf_x1_swing`` rows of dc_cmlbuf_x1 at tt, ss and ss_cold on the extracted netlist, judged by signoff. The sizing bench (benches/sizing, its table in doc/sizing.md) for a buffer and for the lower pair of a two-level stack at the same corners.
   * - R2
     - high
     - An rppd reference of (VDD - VGS) / R mirrored 98 to 144 uA at ss_cold for 200 uA at tt, over several diode sizes. The swing fell to 0.70 to 0.78 of its tt value where VGS_on is largest, VGS_off rose to +90 to +200 mV, and the tail current failed its 150 uA floor.
     - cmlbias sets its current from VGS_rep across an rppd reference and has a start-up circuit. The swing is then (R_L / R_ref) x VGS_rep at every corner.
     - The bias bench (rows ``bias_tail`` and ``bias_startup``), which loads the mirror at the real tail voltage. dc_cmlbuf_x1, whose fixture and deck both take VBN from cmlbias and never from an ideal source.
   * - R3
     - high
     - The total-dose transform shifted the cell but not the cmlbias diode. With the tail shifted by -100 mV and the diode not, the mirrored current rose from 129 to 369 uA and the swing at ss_cold fell to 0.145 V at step 4. The irradiated part does not have this failure.
     - cmlbias is transformed with the same step in the same run, and VBN and the tail current are reported with the cell's figures.
     - Not built yet. Pending as ``todo:study:tid``.
   * - R4
     - medium
     - The gate-controlled edge device, calibrated only at VGS = 0, added 5.6 uA per edge at a VGS near VBN at step 1 (+22% on a 10 um tail of 4 fingers) and +48% at step 4. The total-dose rows would have judged a resized cell.
     - 2 x 0.15 um is taken out of the width of each finger. With zero offsets the transform must reproduce the untransformed DC levels within 1%.
     - Not built yet. Pending as ``todo:study:tid``.
   * - R5
     - medium
     - Edge offsets solved at tt and 25 C carried 0.8 pA to 20 nA at ss_cold for steps of 1 nA to 1 uA, which is 50 to 1,200 times less than stated.
     - Offsets are solved at the corner of each run from the SIGNOFF\_ variables. A second simulation of one element at ss and ss_cold must carry the step current within 10%.
     - Not built yet. Pending as ``todo:study:tid``.
   * - R6
     - high
     - rules/polder.drc ran its ring rules on the ``_ng`` twins and on ring_soft, which have no rings by design. CI would fail on a clean tree, and the ring and VBN faults could not be told apart.
     - The guard mode is recorded for each cell. On unhardened cells the ring rules run as a negative control that must report markers, and the ring fault is planted in a hardened cell.
     - ``make rules``, which runs rules/polder.drc on every cell with the guard mode that spec/template.json records for it, and its tests in tests/rules.test, among them a ring-less cell that shows no marker, which must fail. The ring fault is planted in cmllat_x1 and the VBN fault in the generator (faults ring_segment_removed and vbn_on_vss).
   * - R7
     - medium
     - The hand check Q = C x dV for upsets is low by about 1.8 at the 5/50 ps pulse, because the load returns about 5 fC against 6 fC of C x dV. It is low by about 9 at the 500 ps pulse, so it could not catch a factor of 2.
     - The estimate is Q = C x dV + (dV / R_L) x tau_fall, with C from the extracted netlist. A planted factor of 2 must fail the comparison.
     - Not built yet. Pending as ``todo:study:see``.
   * - R8
     - medium
     - ``polder::cell cmlmux2 -drive 2`` is a command that users will type, but no listed cell matched it, and the generator would have built a cell that signoff never checks.
     - polder::cell refuses any family and drive that the signoff configuration does not list. cmlmux2_x2 is a cell of the library with its rows locked.
     - The unit test cell-unlisted in tests/cell.test, in which ``polder::cell cmlxor2 -drive 2`` fails with an error that names the listed cells. cmlmux2_x2 itself is pending as ``todo:cell:cmlmux2_x2``.
   * - R9
     - medium
     - The abutment check of signoff judges only row cells, and every cell has row = false. No check covered the kit's DRC on abutted cells in both orders and mirrored.
     - abut_all is a signoff cell built by polder::slice with every pair of cells in both orders and mirrored. Its CDL is written from the same list.
     - Not built yet. Pending as ``todo:cell:abut_all``.
   * - R10
     - medium
     - The 150 ps target for a fanout of four had no feasible point. An ideal buffer gave 312 ps with a 10 um pair and 600 ps with a 20 um pair, while the rule needs 20 um or more at 200 uA. The 2 GHz toggle row failed with it.
     - Cells are sized for the rule first. The stretch rows are restated at tt as the goal (300 ps delay and 1.0 GHz toggle rate), and speed is gained only by means that keep the rule.
     - speed_cmlbuf_x1 measures the cmlbuf_x1_delay row at 1564 ps with a fanout of four at tt on the extracted netlist (a full signoff run), against the 300 ps goal, and the unmet goal stands in the pending list as ``miss:goal:cmlbuf_x1_delay``. The cmldff_x1_toggle row waits for cmldff_x1 (``todo:study:speed``). The sizing study (doc/sizing.md) gives the price of the rule in delay for narrower input pairs.
   * - R11
     - medium
     - The CI stages summed to 58 of 60 minutes without an upset stage, while the upset study needed about 3,600 transients (8 minutes or more on 2 cores before extraction).
     - Upsets get a stage of their own, with a log bisection to 3% in 8 steps and all states of a node in one ngspice loop. CI runs one pulse shape in hold, and the budget is re-balanced from measured times.
     - .ci/run writes the time that ``make test`` took to the CI log (``ci: make test took N s``). The upset stage is pending as ``todo:study:see``.

Second reading
--------------

A second reading of the fixed plan raised two cases about the benches that judge the inverted-source rule.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Case
     - Held
     - Fix
   * - S1
     - A dose bench that drives the dosed cell from fixed, undosed input levels hides the edge leakage. At ss_cold and step 4 a dosed driver with a swing near 537 mV puts the VGS_off of the next pair near +11 mV. Its 16 edges then leak about 16 uA past the off device while the tail current stays fixed, so both output levels move by about 16 uA x 3.3 kOhm and the swing loses about 106 mV, which leaves it near 431 mV.
     - Not shown on a bench of the project, because the dose bench is not built yet.
     - Each input pair of a dose bench is driven by a cmlbuf_x1 under the same dose step and the same dosed cmlbias, never by fixed levels. The rule is carried by the pending row ``todo:study:tid``.
   * - S2
     - A cell can meet its own swing row of 450 mV and still break the inverted-source rule in the cell that it drives.
     - Yes. In a schematic run at ss_cold, one cmlbuf_x1 driven from ideal levels with a 550 mV swing and a high level of 0.895 V (that of the real buffer) had VGS_off = +109.5 mV. VGS_off turns positive below a driving swing of 659.5 mV at ss_cold, 654.4 mV at tt and 626.5 mV at ss. The real cmlbuf_x1 swings 707 mV at ss_cold on the schematic.
     - Every dc_CELL bench loads each output pair with a cmlbuf_x1 and includes the off-side VGS of that buffer in vgs_off_mv. dc_cmlbuf_x1 does so now through its load instance xload.
