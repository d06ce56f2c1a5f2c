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
     - tools/tid.tcl transforms the cmlbias of every step deck with the cell, and doc/tid.md (``make tid``) gives VBN and the current of a tail copy at each step. The tid benches are not in ``signoff run`` yet (``todo:study:tid``).
   * - R4
     - medium
     - The gate-controlled edge device, calibrated only at VGS = 0, added 5.6 uA per edge at a VGS near VBN at step 1 (+22% on a 10 um tail of 4 fingers) and +48% at step 4. The total-dose rows would have judged a resized cell.
     - 2 x 0.15 um is taken out of the width of each finger. With zero offsets the transform must reproduce the untransformed DC levels within 1%.
     - Changed by D1: the finger keeps its width, and a twin of the edges at zero offset takes their own current back out. The test tid-step-zero and step 0 of ``make tid``, which gives the figures of dc_CELL.
   * - R5
     - medium
     - Edge offsets solved at tt and 25 C carried 0.8 pA to 20 nA at ss_cold for steps of 1 nA to 1 uA, which is 50 to 1,200 times less than stated.
     - Offsets are solved at the corner of each run from the SIGNOFF\_ variables. A second simulation of one element at ss and ss_cold must carry the step current within 10%.
     - The tests tid-edge-current and tid-edge-corner (D8).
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
     - speed_cmlbuf_x1 measures the cmlbuf_x1_delay row at 2167 ps with a fanout of four at tt on the extracted netlist (``make sim``, with a driver that has a fanout of four as well), against the 300 ps goal, and the unmet goal stands in the pending list as ``miss:goal:cmlbuf_x1_delay``. The cmldff_x1_toggle row waits for cmldff_x1 (``todo:study:speed``). The sizing study (doc/sizing.md) gives the price of the rule in delay for narrower input pairs.
   * - R11
     - medium
     - The CI stages summed to 58 of 60 minutes without an upset stage, while the upset study needed about 3,600 transients (8 minutes or more on 2 cores before extraction).
     - Upsets get a stage of their own, with a log bisection to 3% in 8 steps and all states of a node in one ngspice loop. CI runs one pulse shape in hold, and the budget is re-balanced from measured times.
     - .ci/run writes the time that ``make test`` took to the CI log (``ci: make test took N s``). The upset stage is pending as ``todo:study:see``.

Second reading
--------------

A second reading of the fixed plan raised S1 and S2 about the benches that judge the inverted-source rule. S3 was found later on the landed cells.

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
     - Each input pair of a dose bench is driven by a cmlbuf_x1 under the same dose step and the same dosed cmlbias, never by fixed levels. benches/tid/static_cmlbuf_x1.sp and static_cmllat_x1.sp do so, and their runs are in doc/tid.md (``make tid``).
   * - S2
     - A cell can meet its own swing row of 450 mV and still break the inverted-source rule in the cell that it drives.
     - Yes. In a schematic run at ss_cold, one cmlbuf_x1 driven from ideal levels with a 550 mV swing and a high level of 0.895 V (that of the real buffer) had VGS_off = +109.5 mV. VGS_off turns positive below a driving swing of 659.5 mV at ss_cold, 654.4 mV at tt and 626.5 mV at ss. The real cmlbuf_x1 swings 707 mV at ss_cold on the schematic.
     - Every dc_CELL bench loads each output pair with a cmlbuf_x1 and includes the off-side VGS of that buffer in vgs_off_mv. dc_cmlbuf_x1 does so now through its load instance xload.
   * - S3
     - dc_cmllat_x1 steers its clock driver to the rail, which gives the clock pair more VGS_off margin than a clock driver fed by a CML cell.
     - Yes, at ss_cold.
     - The manual and the cmllat_x1 datasheet say so.

Speed change
------------

A review of the change of the operating point and of the shifter bypass raised four cases, each shown on schematic netlists with the kit's models. The plan was fixed, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - A 20 um pair had a sink margin of -19 mV at ss (the sink in triode) against the window's 50 mV, and no pair of 20 to 28 um met the window at ss. A longer reference restored the window, but it left a 24 um pair at -8 mV at ss_cold, and 30 mismatch samples at ss_cold put the worst VGS_off above 0 V in 12 of them (up to +24 mV).
     - The pair stays at 30 to 40 um, and the bypass carries the speed. The sizing bench takes every margin of the window at ss as a hard filter and runs the kit's mismatch models at ss_cold, where every sample must keep VGS_off at or below 0 V.
     - The sizing bench (benches/sizing) with its margin filter and mismatch run, and the tests sizing-filter-sink, sizing-filter-tail and sizing-mismatch-above, which refuse a candidate just outside the window and one with a sample just above 0 V. Its full study (doc/sizing.md, the run named in its first line, 96.2 minutes) refused 90 of 180 static points by the window at ss and 9 by the mismatch run, and the chosen point (30 um, 400 fF) kept the worst of its 30 samples at -1.9 mV. The cells now stand at that point, and dc_cmlbuf_x1 and dc_cmllat_x1 in ``signoff run`` hold it on the extracted cells (worst -23.7 mV at ss_cold).
   * - V2
     - high
     - A running divide-by-two never reached the rule at its quoted rates. Its clock pair sat at +157 mV at the end of each half period at 528 MHz at ss_cold and at +101 mV at 300 MHz, and reached -9 mV only at 100 MHz, with or without the bypass. No bench looked, so a datasheet would have printed a toggle rate far above the rate at which the hardening holds.
     - Every speed figure has a hardened rate beside it: the highest rate at which every pair of a running divider and of a PRBS-7 chain has VGS_off at or below 0 V at the end of each half period or bit, at ss_cold, on the extracted netlist. The total-dose bench also runs the divider at that rate under dose.
     - hardened_cmllat_x1 and hardened_cmlbuf_x1 in ``make sim`` on every landing, with their figures in both datasheets, the bench tests in tests/hardened.test, and the comparison of each figure with the step benches (step_cmllat_x1, step_cmlbuf_x1). The running case of the total-dose bench, a divider at the hardened clock of the datasheet under every step, is in tid_cmllat_x1 and doc/tid.md (``make tid``), and not yet in ``signoff run`` (``todo:study:tid``).
   * - V3
     - medium
     - Magic's ``lef write -hide`` wrote two separate Metal3 blocks of a test cell as one obstruction rectangle over a Metal2 pin between them. Two bypass capacitors of 200 fF need about 315 um² of cmlbuf_x1, which is all the room above the pins, so any Metal3 between them leaves Y and Y_N with no access point.
     - A Metal3-free column with an access halo over each pin column, in spec/template.json and checked by rules/polder.drc, and access windows kept in the LEF.
     - The rule template.metal3 (halo 0.72 um, see B6) with the tests rules-metal3-halo and rules-metal3-inside, which pass Metal3 at the halo and fail it 0.005 um inside. tools/lefmetal3.py writes the Metal3 obstruction as one rectangle for each stretch between the columns, with the tests lef-columns and lef-in-column. The pin-access report of the demonstrators is not built yet (``todo:tool:pin_access``).
   * - V4
     - medium
     - Nothing that gates CI sees the bypass. signoff's LVS does not compare a capacitor without a model, the static levels are equal to 0.1 mV with and without it, and the speed rows are stretch rows, so a capacitor extracted at a third of its value, or not at all, would sign off.
     - A bench figure reads the dy to Y coupling of each side from the extracted netlist against the drawn target, and the dy to Y_N coupling against a few fF. A planted fault removes one capacitor.
     - The rows CELL_bypass, CELL_bypass_max and CELL_bypass_cross of signoff/polder.toml, read by the bench bypass_CELL from the netlist that ``signoff extract`` writes, and the fault bypass_removed, which erases the fingers of one comb of cmlbuf_x1 and must fail cmlbuf_x1_bypass. The comb's estimate is compared with the hand calculation of its fingers and with Magic's extraction in the test capacitor-hand.

Hardened-rate benches
---------------------

A review of the benches of the hardened rate, the PRBS-7 data rate and the finer divider search, and of the plan of the joint sizing search, hunted for faults before they landed, on the extracted cells at ss_cold. It did not look at the step benches, the view tools, the tt and ss corners or the dose bench that will use the hardened rate. Each case below was shown by a run unless it says that it was found by reasoning.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - high
     - The chain of the hardened data rate had a fanout of one, while the data rate beside it is taken with a fanout of four. With three more loads on each node the same search gave 73 Mb/s against 243 Mb/s, and at 200 Mb/s the chain stood at +517 mV against -32 mV.
     - Every output of the chain, the driver's included, has a fanout of four (three loads as one instance with m=3), and the datasheet names the fanout.
     - hardened_cmlbuf_x1 in ``make sim``, and the comparison with the step response of the same chain (test hardened-second-chain).
   * - H2
     - high
     - The hardened rate is a nominal figure. At the 58.5 MHz that the first version of the divider bench printed, 23 of 30 samples of the kit's mismatch models (mos_ss_mismatch and res_wcs_mismatch) put the worst judged VGS_off above 0 V (worst +17.9 mV, mean +2.75 mV, spread 5.8 mV, nominal -0.4 mV).
     - Not fixed. A search over 30 samples at each step costs about 30 times the present run. The datasheets call both hardened figures nominal.
     - Open, as ``miss:bench:hardened_mismatch``. After the fixes of H3 and H4 the divider of the 40 um cells held nominally up to 53.9 MHz at ss_cold, and 30 samples at that clock (``signoff sim --samples 30`` of the bench held at one clock) put a judged pair above 0 V in 22 of them (worst +18.5 mV, mean +3.9 mV). The present cells held nominally up to 56.9 MHz in the former band (56.6 MHz in the band of T3), and 30 samples at 56.9 MHz put a judged pair above 0 V in 21 of them (worst +24.1 mV, mean +4.4 mV).
   * - H3
     - high
     - The divider's clock drivers were steered by an ideal 0.8 V clock with 30 ps edges. Their own pairs sat at +30 to +36 mV at every instant, so they could not be judged, and the latches saw sharper clocks than any CML output gives. With a cmlbuf_x1 ahead of both drivers the search gave 51.1 MHz instead of 58.5 MHz.
     - A cmlbuf_x1 shapes the ideal clock for both drivers in hardened_cmllat_x1, speed_cmllat_x1 and step_cmllat_x1, and both drivers are judged.
     - hardened_cmllat_x1 in ``make sim`` and the test hardened-divider-buffer, in which a stand-in cmlbuf_x1 at +1 mV fails every step.
   * - H4
     - medium
     - The instants came from the ideal clock edge and not from the latches' clocks, so the figure moved with the latency of the clock path, and they were taken by grid index. At 58.5 MHz the buffer after the second latch read -4.7 mV at the bench's instant and -10.0 mV at the onset of that latch's clock. On a grid four times finer the value at the same clock moved from -0.40 to -2.77 mV.
     - On every edge the bench finds the onset of the shaped clock (for the drivers) and the earlier onset of the two latch clocks (for the latches and the buffer), each where the clock has moved 2 mV toward its crossing. Every pair is read 10 ps before its onset, on the points of the transient.
     - The comparison with step_cmllat_x1, which takes the same onsets on a 25 MHz clock (test hardened-second-divider). With a step limit of 400 points a period instead of 100 the search at ss_cold took the same steps to the same 53.9 MHz, and each judged value moved by at most 0.3 mV (a ``signoff sim`` of a copy of the bench).
   * - H5
     - medium
     - The chain judged each pair one or two grid points before the input of its driving stage had moved a tenth of the way. At 251 Mb/s that is about 0.6 ns before the pair's own gates move, so the bench read up to 31 mV above the least value that the pair reached before its gates turned. The snapping to the grid moved the figure from 243 Mb/s at 20 points a bit to 259 Mb/s at 100.
     - Each pair is judged by its least VGS_off in the second half of every bit, up to the time at which its gates cross when the next bit differs (their latency on a lead edge from a settled state). The value is read on the points of the transient.
     - The comparison with the superposed step response of step_cmlbuf_x1 (test hardened-second-chain). With a step limit of 40 points a bit instead of 10 the search at ss_cold gave 83.2 Mb/s against 80.5 Mb/s, one step of the bisection higher, so the coarser step of the bench errs low by up to one step (a ``signoff sim`` of a copy of the bench).
   * - H6
     - low
     - A first version passed a rate only while the latency of the last node was shorter than the time after the last bit less one bit, so every bit longer than about 8 ns failed whatever VGS_off was.
     - The test compares the latency with the time after the last bit alone.
     - No test. The condition no longer depends on the bit.
   * - H7
     - medium
     - Found by reasoning. The sizing filter took the margins of the window at ss only, while a margin can pass at ss and fail at ss_cold (the stack's tail margin of the 20 um point is 84 mV at both).
     - Not taken. The hard filter stays at ss, where the window is stated, and the study reports every passed point whose least margin falls below 50 mV at tt or ss_cold.
     - The test sizing-filter-window-corner, and the full study (doc/sizing.md, section Refusals), in which none of the 81 static points that passed has a margin below 50 mV at tt or ss_cold.
   * - H8
     - medium
     - On schematic netlists the divider bench gave 74.6 MHz for the landed point against 58.5 MHz extracted, so a floor taken from the datasheet would mislead the sizing choice.
     - The floor of the sizing choice is the landed point's hardened rate in the same schematic study, and the choice fails when the landed point is missing.
     - The tests sizing-choice and sizing-choice-landed-missing.
   * - H9
     - low
     - Found by reasoning. The fanout-of-four device under test was driven by a cmlbuf_x1 with a fanout of one, so its input edges were faster than in a chain of fanout-of-four stages.
     - The driver of the fanout-of-four device under test has three more loads (one instance with m=3) in speed_cmlbuf_x1, rate_cmlbuf_x1 and step_cmlbuf_x1.
     - The fanout-of-four delays and the data rate in ``make sim``.
   * - H10
     - low
     - Found by reasoning. No bench judged a clock buffer driven at library levels, although it switches every half period.
     - As H3.
     - As H3.

Faster central cells
--------------------

A review of the plan to move cmlbias, cmlbuf_x1, cmllat_x1 and the twins to the point that the sizing study chose, with a metal finger capacitor across each shifter, hunted for faults before the cells were drawn. It drew combs in Magic, extracted them and a probe copy of cmlbuf_x1 with the landed sizes, and ran the kit's DRC deck and one hardened search. It did not build the new sizes, run the delay, divider, supply or mismatch benches, check routed pin access or look at cmlbias and the twins. Each case below was shown by a run unless it says that it was found by reasoning. B12 to B14 were found while the cells were built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - high
     - With the landed row, cmlbuf_x1 had room for a comb of 18.1 x 12.05 um a side between the pin column, the output wires and the VDD rail, which Magic extracted at 350 fF against the 360 fF floor of the row.
     - The new row (pairs of 6 fingers, a tail of 14 fingers of 8 um) is narrower. Each comb stands over its load, whose lower head lands on the comb's lower spine, and reaches from above the ring to below the load's upper head. The shifter and the output wire go to the outer column, and the cell grows by whole sites until both combs fit. With the 420 fF of B15 it is 42.72 um wide (1148.3 um²), the width of the former cell.
     - The rows cmlbuf_x1_bypass and cmlbuf_x1_bypass_max (419.2 fF a side extracted for 420 fF drawn), and the test capacitor-too-tall, in which polder::fingercap refuses a box that cannot hold its target.
   * - B2
     - high
     - Above the pins of cmllat_x1 the Metal3-free column over six pin tracks left 17.2 um on one side, where a comb gave 209.5 fF, so no single box held a second comb of 360 fF.
     - The pins of cmllat_x1 move to the left edge, and both combs stand above the routing channel between the pins and the resistor bank.
     - The rows cmllat_x1_bypass and cmllat_x1_bypass_max (550.6 and 550.8 fF extracted for 540 fF drawn, see B15).
   * - B3
     - high
     - Found by reasoning. The chosen point has a nominal VGS_off of -21 mV and a worst mismatch sample of -1.9 mV on schematics, and the landed latch lost 3.4 mV to extraction before, which would leave -17.6 mV and +1.5 mV.
     - The extracted cells were run with the mismatch models before landing. The first layout gave -19.5 mV at ss_cold, and B12 fixed its cause.
     - dc_cmllat_x1 in ``signoff run`` (-23.7 mV at ss_cold, the clock pair), and 30 samples of the kit's mismatch models at ss_cold (``signoff sim --samples 30`` of dc_cmlbuf_x1 and dc_cmllat_x1 on the landed cells), whose worst values were -14.3 mV and -7.9 mV. The mismatch run is not part of CI.
   * - B4
     - medium
     - The hardened rate of the divider at the chosen point equalled the landed point's on schematics, and the landed cells lost 69 to 54 MHz to extraction, so the target of no lower than 54 MHz had no margin. The buffer's hardened data rate has no target at all. The probe cell with combs gave 64.1 Mb/s at ss_cold.
     - Not taken as a gate. Both hardened figures are in the datasheets, which ``make sim`` rebuilds on every landing.
     - hardened_cmllat_x1 in ``make sim`` (56.9 MHz at ss_cold with the 540 fF of B15, 61.8 MHz with 400 fF, and 56.6 MHz in the band of T3). hardened_cmlbuf_x1 is in the cmlbuf_x1 datasheet.
   * - B5
     - medium
     - Found by reasoning. The study's 604 MHz at tt, less the landed cells' 23% extraction loss, gives 465 MHz against the 450 MHz target, with little margin.
     - None in the cells. The divider is measured and the miss is listed.
     - speed_cmllat_x1 gave 425 MHz at tt and 342 MHz at ss_cold, both below their targets (signoff/pending).
   * - B6
     - medium
     - Found by reasoning. A via2 with its Metal3 patch at the minimum area (0.72 um along Metal3) reaches 0.36 um from the pin's track, which leaves 0.12 um to Metal3 at a halo of 0.48 um against the 0.21 um Metal3 space.
     - The halo is 0.72 um, which leaves room for a patch centred on the track.
     - The rule template.metal3 and the tests rules-metal3-halo and rules-metal3-inside.
   * - B7
     - medium
     - $SIGNOFF_NETLIST holds only the bench's own cell, and with resistance extraction the drain node is split into pieces such as dy__label4xn0, so a prefix match on dy_ also takes dy_n.
     - One command bench for each cell, which names its cell, and net pieces matched by the whole name before the first double underscore.
     - The tests bypass-sides and bypass-swapped, whose netlists hold pieces of both nets, and the fault bypass_removed.
   * - B8
     - medium
     - A via drawn at the 0.19 um cut size got no cut in the GDS, so the extraction of the cell joined only the Metal2 comb (108 fF of 150 fF).
     - polder::fingercap draws each via at the cut plus twice the Vn.c enclosure (0.20 um), as polder::via1 does.
     - The bypass rows, which read the netlist that signoff extracts from the GDS.
   * - B9
     - low
     - The planned 20% between the estimate and Magic's extraction was loose, since they agree within 2%.
     - 5%.
     - The test capacitor-hand.
   * - B10
     - low
     - The plan put the comb's substrate capacitance on the drain node alone. The comb added 7.7 fF on dy and 6.0 fF on Y, and where it passes over an rppd load Magic puts about 0.9 fF from each comb net onto the floating body node.
     - The manual states that the drain node takes the outer fingers, not all of the substrate capacitance. In cmlbuf_x1 the extracted wiring and comb put 12.5 fF from dy and 9.7 fF from Y to VSS.
     - The extracted netlist. No test.
   * - B11
     - low
     - Found by reasoning. The sinks have fingers of 5.6 um, the tail 8 um and the VBN diode of cmlbias 7 um, so narrow-width effects and edge leakage under dose do not scale k and the mirror ratio exactly.
     - Not fixed.
     - Open. The total-dose study is to show the effect (``todo:study:tid``).
   * - B12
     - high
     - The first layout, extracted with resistance, put the tail sources of cmlbuf_x1 1.4 mV above the rail, through one via and a 0.25 um Metal1 drop on each side. That cost 1.4% of the tail current and 10 mV of swing, and the latch's clock pair stood at -19.5 mV at ss_cold against -34.1 mV in a capacitance-only extraction of the same layout.
     - Each tail source leaves through a column of vias and a 0.5 um Metal1 drop on both sides of the tail, down to the ring's bottom edge on the rail, in both cells.
     - dc_cmllat_x1 at ss_cold (-24.6 mV with 400 fF combs, -23.7 mV on the landed cells) and dc_cmlbuf_x1 (-34.0 mV), and the fault tail_source_cut, which now removes the via columns.
   * - B13
     - low
     - The latch couples dq to Q_N by 7.0 fF through the wiring of its cross-coupled hold pair, above the planned bound of 5 fF for the coupling of a drain node to the other output.
     - The bound is 10 fF. A comb on the wrong output would put about 400 fF there.
     - The rows CELL_bypass_cross.
   * - B14
     - medium
     - Resistance extraction made each ngspice run about five times slower (dc_cmllat_x1 at ss_cold took 56.3 s of analysis against 11.3 s with capacitance only, at the same number of time points), which takes CI toward its time limit.
     - The rate, hardened and step benches run at ss_cold only, where the hardened rate is defined and the rule is tightest, so the datasheets no longer give the data rate and the hardened rates at tt. ngspice's KLU solver halved some runs (29.3 s for the run above, VGS_off within 0.4 uV) but is not used. It stalled on speed_cmlbuf_x1 at tt (no progress past 0.5 ns in 100 s, where the default solver took 39 s for the whole run, with or without rshunt, gmin or the m=3 loads expanded) and on speed_cmllat_x1 at ss, and the divider tests of tests/hardened.test lost their transients with it.
     - The CI time of the landing, given in the closing note of the issue.
   * - B15
     - medium
     - With the study's 400 fF in both cells, the extracted divider reached 425 MHz at tt and 342 MHz at ss_cold against targets of 450 and 350 MHz, and the fanout-of-four delay of cmlbuf_x1 was 923 ps against 900 ps. The study's grid ended at 400 fF and gave every cell the same bypass.
     - cmllat_x1 takes 540 fF, with its resistor bank moved right to make room, and cmlbuf_x1 takes 420 fF, which its area target leaves room for. The divider's hardened clock at ss_cold fell from 61.8 to 56.9 MHz, still above the 54 MHz of the former cells. The rerun of the study with a bypass axis beyond 400 fF and a bypass for each cell is pending (``todo:study:sizing_rerun``).
     - speed_cmllat_x1 and hardened_cmllat_x1 in ``make sim``, and the bypass rows of both cells.

Shorter bench runs
------------------

CI took 43.2 and 47.6 minutes on 2 cores after the faster central cells landed, and most of that time went to ``make sim`` on the resistance-extracted cells. The plan cut the bands and step counts of the four searches, raised the largest time step of the two step benches from 20 to 100 ps, and changed the bias bench. A review hunted for faults in the plan before it was built. It ran single search steps and short decks on the netlists of the CI run of ee8ed22, and it did not run a whole search with the new bands, the mismatch models or the planted faults. T1 to T6 are its findings. With the changes, CI on a fresh clone of 80c361c took 36.4 minutes on 2 cores, of which ``make sim`` took 1542 s against 1854 s before.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - medium
     - The copies of the cmlbuf_x1 tail in the bias bench were 112 um in 16 fingers, left over from the former tail, while the drawn tail has 14 fingers of 8 um. On the extracted netlists the copy with 14 fingers carried the current of the fourteen extracted fingers to six digits, and the copy with 16 read the tail current 4.9%, 4.2% and 6.5% low at tt, ss and ss_cold (197.0 against 206.7 uA at tt).
     - The copies have 14 fingers. The bias rows (150 to 250 uA) hold with the new figures.
     - The test bench-bias-tail-copy, which holds both copies to the tail line of cells/cmlbuf_x1.cdl and fails on the former copies, and the bias rows in ``signoff run``.
   * - T2
     - low
     - The plan started both supply ramps of the bias bench with ``uic``, on the reading that each transient began at the operating point with VDD at its full value. The log of every run shows VDD at 0 V and every cmlbias node near 0 V in the first point of each transient, so the ramps already start from the unpowered state.
     - ``uic`` is not used. Gmin stepping fails on the operating point of this deck at every corner, so the bench takes source stepping at once (``.option gminsteps=0``), which gives the same operating point in about 10 s instead of 80 s.
     - The test bench-startup-from-zero, whose stand-in cmlbias keeps VBN at 0 V unless it was already powered, and which counts an error on both ramps.
   * - T3
     - medium
     - The planned band of 150 MHz to 1.2 GHz for the divider moved the first step from 282.8 to 424.3 MHz. That step also carries the delay sequence of the latch under test, at a fortieth of the clock period, so at ss_cold it took 20 s longer (1307 against 992 time points) and moved delay_ps and clk_q_ps by 1.4 ps.
     - The band is 100 to 800 MHz in 7 steps, whose first step is again 282.8 MHz, with a last step of 1.6%.
     - The toggle tests of tests/bench.test, and speed_cmllat_x1 in ``make sim``.
   * - T4
     - low
     - The datasheet tool, the cmllat_x1 datasheet, the manual, two bench comments and the tests repeated the former bands and last steps. The stand-in latch reads a phase about 10 ps short, so the next-step case at 380 MHz would lie within 5 ps of a step.
     - The datasheet tool takes each last step from the low, high and steps lines of the bench. The next-step case is at 343 MHz, 11 ps of half a period above its step.
     - The tests datasheet-last-step and datasheet-last-step-refused, and the toggle and hardened tests.
   * - T5
     - low
     - A reordering of the benches in each ``signoff sim`` had no effect on the first one, because signoff starts the benches that have rows first.
     - Not taken.
     - None needed.
   * - T6
     - low
     - Found by reasoning. A search that fails every step prints no figure, and ``make sim`` then stops with "printed no figure", which reads like a broken deck. The narrower bands make this more likely after a sizing change.
     - Not fixed. ``make sim`` fails, so the case is never taken for a pass.
     - Open.

Total-dose transform
--------------------

A review of the plan for spec/tid.json and tools/tid.tcl hunted for faults before the transform was built. It ran single devices, a hand-written stage copied finger by finger from cmlbuf_x1 and a chain of three such stages on a diode bias, with the kit's models at tt, ss and ss_cold, and a throw-away prototype of the transform. It did not simulate the extracted cells, the real cmlbias, any transient or the CI time. D1 to D9 are its findings, and D10 was found while the benches were built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - The plan took 2 x 0.15 um out of each finger for its two edge devices (R4). The kit's model has a strong narrow-width term, so a standalone 0.15 um device carries less than a 0.15 um strip of a wide channel, and at step 0 the split changed device currents by 1% to 9% (an 8 um tail finger at VGS = 0.3 V lost 6.1% at ss_cold, and the 1.2 um start-up finger of cmlbias lost 27%). With the bias transformed too the mirror hid most of it, but with VBN held the low level of a stage moved by 2.1% to 6.1%.
     - Each finger keeps its width. Its edges are one device line of m = 2 x ng x m at the edge offset, and a twin of that line at zero offset stands on copies of the finger's four terminal voltages, its current taken back out of the drain. The edges then add only the step's extra leakage, and at step 0 the cell is unchanged.
     - The test tid-step-zero, which holds the levels and the load current of a stage on a fixed VBN within 1% at tt, ss and ss_cold (they agree to the printed digits), and step 0 of the study, which gives the figures of dc_CELL.
   * - D2
     - high
     - The planned hand estimate of the swing loss, 2 x (edges of the off side) x I_edge x R_L with the step's current, assumed that each edge carries that current in the cell. The offset is solved with the source and bulk at 0 V, while the off switch's source sits on the tail (0.3 to 0.5 V), so the body effect leaves each edge 0.19 to 0.32 of the step at VGS_off = 0 and 0.05 to 0.11 at -50 mV. In the reviewer's chain the tail current also rose with the dose, and the swing grew.
     - The hand stage has an ideal tail and its pair's bulk on the tail, so the edges see the bias at which their offset was solved. Its swing loss at step 4 and ss_cold is 16.5 mV against 20 mV by hand (the edges see 0.73 V of VDS, not VDD).
     - The test tid-hand-swing-loss, which also fails an estimate twice or half as large. With the bulk at VSS the same stage loses a third as much, which the cells' figures reflect.
   * - D3
     - medium
     - A resistor of VDD over the step's current carries it only at VDS = VDD. At the off switch's 0.6 V it carries half, and resistors across the tail add to the tail current and raise the swing.
     - Kept as the specification words it (a plain resistor of the same current at VDD), reported and never gated. The report states the calibration point.
     - Reported in doc/tid.md. No test of its current in the cell.
   * - D4
     - medium
     - m was ignored, so a w=1.2u m=4 device would have lost 18% of its current.
     - The edges take m = 2 x ng x m.
     - The test tid-continued.
   * - D5
     - medium
     - A parameter on a continuation line would survive the rewritten line, and ngspice takes the last of two w values without a warning.
     - Continuation lines are joined to the line that they continue, across comment lines, before a line is parsed, and the parameters are read by name in any case. The finger keeps its width (D1), so no parameter is rewritten.
     - The test tid-continued.
   * - D6
     - low
     - Nothing stopped a finger from being narrower than its edges. The kit accepts w = 0.12 um silently, and ngspice crashed without a message at w = 1e-12.
     - A finger narrower than two edge widths, a fractional ng or m and an expression in place of a number fail with the line.
     - The test tid-narrow.
   * - D7
     - low
     - An edge line written with only w and l takes the wrapper's default junctions and pre_layout, which added 3.4% to the drain capacitance of a 5 um finger.
     - Edge and twin lines carry as = ad = 1e-30 and ps = pd = 0, and copy pre_layout and trise from their finger.
     - The test tid-fingers checks the lines. No AC test.
   * - D8
     - medium
     - A cache of offsets keyed by length and step alone would bring R5 back in a study that runs several corners in one process. An offset solved at ss carries 1.5e-4 of the step at ss_cold.
     - Offsets are solved in each run at its own corner, and nothing is cached across runs.
     - The tests tid-edge-current (each corner's offset carries its step within 10%) and tid-edge-corner (an offset solved at ss carries less than a tenth of step 1 at ss_cold).
   * - D9
     - low
     - The current of an edge against its gate has a floor of junction leakage and rises again toward negative gates, so a search from the bottom of the sweep could take the wrong crossing. tapguard has no devices, and an empty netlist needed a definition.
     - The search runs down from the top of the sweep. A text without a subcircuit fails, and a subcircuit without devices passes unchanged.
     - The tests tid-edge-current, tid-empty and tid-no-devices.
   * - D10
     - medium
     - With the dosed cells, the divider's operating point failed at step 0 and ss_cold when ngspice took source stepping at once, as speed_cmllat_x1 does (timestep too small at a gate source of cmlbias).
     - The running divider of the total-dose bench leaves the operating point to gmin stepping, which completes.
     - The study's runs at ss, ss_cold and tt.

Total-dose figures of the locked rows
-------------------------------------

The locked specification added rows on the highest VGS_off, the bias loop and the running divider under dose. A review of the drafted change to tools/tid.tcl and the static decks, which print vgs_off_max_mv, bias_error_mv and divider_errors, hunted for faults before it landed. It reran copies of finished step decks of cmlbuf_x1 at tt, ss and ss_cold and of cmllat_x1 at ss_cold, and called the figure procedure directly. It did not run the whole study or the latch at tt. E1 to E4 are its findings, and E5 was found while the figures were built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - medium
     - The draft printed the figures with two decimals, so a VGS_off of +0.004 mV printed as 0.00 and met the row of at most 0 mV, and a bias error of 10.004 mV met the 10 mV row.
     - The figures are printed at full precision.
     - The test tid-figure-lines, with values just past the bounds.
   * - E2
     - low
     - The figure procedure summed an error count of -1 at one step with 1 at another to 0, took 1.9 errors as 1, and accepted a bias error of 0x10, a divider swing without its error count and a variant named twice, which doubled both counts.
     - Counts must be whole and not negative, values decimal, and the two divider values come together. The steps are keyed by number, and a variant named twice fails.
     - The tests tid-judged-refused and tid-bench-variant-twice.
   * - E3
     - medium
     - The draft's second simulation of the bias error read the same two named nodes on the schematic netlists, so it could not catch a wrong node on the extracted netlist, and its bound of more than 10 mV tied it to the present failure.
     - A test reads the gates of every OTA finger of the extracted cmlbias and compares their mean difference with that of the named nodes. The second simulation only needs a nonzero error.
     - The tests tid-bias-nodes-extracted (the named nodes agree with the finger gates to the printed digits at tt) and tid-bias-error-second.
   * - E4
     - low
     - A failed divider at ss counted in cmllat_x1_tid_errors before the change and fails no row after it, because the locked row cmllat_x1_tid_running judges ss_cold alone.
     - Kept as the specification words it. The bench prints divider_errors at every corner that it runs, and doc/tid.md gives the divider at each corner.
     - doc/tid.md. No failed divider is in the present study.
   * - E5
     - medium
     - At step 4 and tt the static deck of cmlbuf_x1 has two operating points. ngspice's default operating point gives VBN 243.6 mV and VGS_off +2.6 mV, and source stepping (.option gminsteps=0, ten times faster) gives 204.7 mV and -28.5 mV. After a 100 mV dip of VDD the second point moves to the first on the extracted netlist, but holds on the schematic netlists.
     - The decks keep the default operating point, which is the failing one here, and source stepping was not taken for its CI time. No bench searches every operating point of a step.
     - Two runs each of the extracted and schematic step-4 decks with the dip, not committed. miss:bench:tid_operating_points in signoff/pending.
