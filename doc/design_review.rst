Design review
=============

This document is the project's review table for ppl_sg13g2. The first table lists the findings F1 to F12 of the design review of the architecture, the second the findings F13 to F17 of its second review, the third the findings F18 to F22 of the review of the amendments, the fourth the findings F23 to F31 of the third review, and the last a fault that the project's own runs found. Every row gives the failing case, the fix and the test or run that covers it. An item that is not built yet is marked pending with its key in signoff/pending, and a run is cited by the command that made it.

.. list-table:: Findings of the design review of the architecture
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A slow CLK edge takes about the same 30 to 40 ps off the pulse at every corner, so ff loses the largest share of its window. A CLK limit found at ss fails at ff.
     - serious
     - CLK max_transition is the fixed 0.30 ns limit of the specification. Each write is proven at 1.25 times the limit at every signed-off corner, and the characteriser runs the ff write until ff joins the sign-off.
     - ``pulse_write_cp3l_x1`` with a CLK slew of 375 ps, as under F8. The characteriser runs the same bench with the ff models on the extracted netlist and stops the build above a q_error of 0.1. It runs with the sf and fs models as well, and ``python -m characterise build`` gave 1.6e-07 VDD at ff, 8.4e-07 at sf and 7.4e-06 at fs. tests/test_characterise.py holds the schematic with the fault short_pulse_chain applied, whose delay stages are bypassed, and the check must fail on it.
   * - F2
     - Without its output keeper a floating Q drifts only millivolts during the logic vectors, so the missing keeper fails no vector.
     - serious
     - A keeper hold bench for each cell pulls 1 uA against Q for 10 ns after each write.
     - ``keeper_hold_cp3l_x1`` on benches/keeper_hold.sp gives 0.028 VDD at tt and 0.024 VDD at ss on the extracted netlist, the worst of its cases, in the ``spec`` check of ``signoff run signoff/ppl_sg13g2.toml``. The fault open_keeper gates the keeper with r in place of qb, in schematic and layout, and fails the row with 1.04 VDD at tt and ss in the ``faults`` check of the same run.
   * - F3
     - A trial on the failing side has no Q edge, so stopping on every failed measurement stopped every constraint search. The bisection also could not leave its bracket.
     - moderate
     - A missing Q edge is the result "not captured". Both ends of the bracket are simulated first and must disagree, otherwise the build stops and names the deck.
     - tests/test_characterise.py, with boundaries just inside and just past the last bracket move, ends that pass and fail in the wrong order, a deck that does not converge, and missing, failed, garbled and repeated result lines. The method is in doc/characterisation.rst.
   * - F4
     - The characterisation was estimated at 27 to 140 min on 2 cores against a 20 min stage.
     - serious
     - Trials are counted per cell and corner against a budget that a test enforces. Each trial is a short transient with one state-setting edge and one measured edge, brackets are 64 ps in six steps, constraint grids start at 2 by 2, the bits of a bank are searched together and each arc group has one deck. The budget is measured on CP3L_X1 and CSP3L_B4_X1 at ss on 2 cores before the table is settled.
     - The characteriser prints trials and CPU time for each cell and corner and stops past the budget, with tests at and just past it. CP3L_X1 took 238 trials at tt and at ss against a budget of 277, with 112 s and 115 s of CPU, from ``python -m characterise build``. A bracket move takes the place of a bisection step, so no search takes more than the eight trials of the budget table. CSP3L_B4_X1 is not built yet, so its measurement is pending with the cell.
   * - F5
     - A single pulse write row and a single shared fanout row for all cells would stay open until the last cell exists and would block the central cells and the faults.
     - moderate
     - Each bench has one row per cell. Rows of the central cells are locked from the start, and rows of later cells are added when those cells start.
     - The locked limits hold one bench row per cell. ``pulse_write_cp3l_x1`` runs on its own, while ``ppl_sg13g2:spec:pulse_write_csp3l_b4_x1`` and ``ppl_sg13g2:spec:shared_fanout_csp3l_pg_x1`` stay pending.
   * - F6
     - Yosys dfflibmap maps a plain register onto the smallest matching flip-flop, which is TGPL_X1, so the block would never use CP3L.
     - serious
     - TGPL_X1 carries dont_use, which Yosys 0.69 honours. CP3L_X1 and CP3L_X2 share a cell_footprint.
     - A block test that counts every cell type in the synthesised netlist. Pending, ``library:cell:TGPL_X1`` and ``ppl_sg13g2:routed``.
   * - F7
     - The kit's CLK slew axis runs past 0.6 ns, where a CLK edge makes no pulse, so those table points cannot be characterised.
     - moderate
     - The Liberty has seven slew points of its own, from 0.0186 ns to the 0.30 ns limit.
     - tests/test_liberty.py holds the axis of seven points from 0.0186 to 0.30 ns and rejects an axis that ends 1 ps past the limit. The ``liberty`` and ``arcs`` checks of ``signoff run signoff/ppl_sg13g2.toml`` pass for CP3L_X1 at tt and ss.
   * - F8
     - The write limit was tied to the design's own pulse, and a five-stage chain of 120 to 145 ps cannot cover the ss write of loads up to 0.3 pF, which takes 365 ps at 39 fF.
     - serious
     - Q max_capacitance is fixed at 0.04 pF for X1 and 0.08 pF for X2, and the benches run at 1.25 times it. The delay chain is sized for the ss write, and the hold of a cycle without a write is reported as the window.

       In CP3L_X1 the chain is odd, a clock inverter and two delay stages. The first stage slows only the rising edge through two stacked 0.15 um PMOS and the second slows only the falling edge through two stacked 0.15 um NMOS. Since the self-timed write of F23 the window only has to start a write, and doc/cp3l_x1.rst gives the corners at which one device a stage fails.
     - ``pulse_write_cp3l_x1`` on benches/pulse_write.sp at tt and ss, with a CLK slew of 375 ps and 50 fF.

       On the schematic ``q_error`` is 3.5e-06 VDD at tt and 0.00028 VDD at ss, from ``signoff sim signoff/ppl_sg13g2.toml pulse_write_cp3l_x1 --schematic --corner tt --samples 0`` and the same at ss.

       In ``signoff run signoff/ppl_sg13g2.toml`` the extracted cell gives 2.2e-06 VDD at tt and 0.00015 VDD at ss, and at most 4.3e-06 VDD over 30 mismatch samples at tt.

       The fault short_pulse_chain is described under F25.
   * - F9
     - The CI stage table left out the study, the routed block and the fault builds.
     - moderate
     - The stage table totals 51 min on 2 cores. Fault builds redo layout and extraction only, and the block runs beside the characterisation on the committed Liberty.
     - .ci/run prints the time of the install, views, characterisation, pytest and signoff stages. The fault builds of short_pulse_chain and open_keeper redo the layout only. The build of shared_pulse_chain does the same for CSP3L_PG_X1. The study, ``library:study:comparison``, and the routed block, ``ppl_sg13g2:routed``, are pending.
   * - F10
     - The gap between the device rows holds only one Metal1 wire, so P and PN cannot cross the latches of a bank on Metal1.
     - serious
     - P and PN run on two horizontal Metal2 lines, which are obstructions in the LEF.
     - CP3L_X1 needs Metal2 as well. Vertical Metal2 straps join the PMOS and NMOS drains of its inner nodes, and horizontal Metal2 over the PMOS row joins the parallel pull-ups of each write stack, so that the six Metal1 tracks in the channel between the rows can pass under them. Every Metal2 shape is an obstruction in its LEF, and the cell passes the kit's DRC and the abutment, LVS (44 devices), extraction, LEF and originality checks of ``signoff run signoff/ppl_sg13g2.toml``.

       CSP3L_B4_X1 runs P and PN across its four latches and its generator on two horizontal Metal2 lines, PN from y = 0.105 um to 0.305 um and P from 3.465 um to 3.665 um, and the latch and the generator keep all other Metal2 between 0.515 um and 3.255 um. tests/test_layout.py draws each part's stubs and lines and checks M2.b to every other Metal2 shape, with a shape 5 nm closer failing. The bank passes the kit's DRC, the abutment, LVS, extraction, LEF and originality checks of ``signoff run signoff/ppl_sg13g2.toml``, and both lines are obstructions in its LEF. Routing over the bank is pending on the routed block, ``ppl_sg13g2:routed``.
   * - F11
     - A rule that a pin must cover a track crossing is no property of a cell, because the tracks fall on another phase at every site and row.
     - minor
     - The rule is dropped. Pins are at least the kit's size with room for a Via1 landing, and the routed block proves pin access.
     - The signal pins of CP3L_X1 are Metal1 boxes of 0.33 um by 0.33 um or larger. Pin access with every row cell in several placements is pending on the routed block, ``ppl_sg13g2:routed``.
   * - F12
     - OpenSTA uses the CLK to P and PN arcs of the shared generator, but signoff never simulates them again.
     - moderate
     - A project test compares the pulse start and end from those arcs with an ngspice run at one grid point at tt and ss.
     - tests/test_generator_arcs.py reads the start and end of P and PN from the CLK arcs of CSP3L_PG_X1 in the built Liberty, at 0.0966 ns and the last load of each net, and simulates the extracted generator at that point at tt and ss. Each of the eight times must agree within 5 % or 2 ps, which a swapped edge or pin misses by more than 100 ps.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F13
     - A setup found by capture lets an ``ff`` model accept D so late that Q moves well after the clk-Q that the Liberty gives for settled data, so STA launches Q early. A late-data bench at ss and 1 fF, since removed because no row read it, gave clk-Q of 449 ps for D rising 330 ps after CLK against 298 ps settled on the schematic, and 458 and 440 ps on the extracted netlist, from ``signoff sim`` of that bench at ss with and without ``--schematic``.
     - serious
     - Setup of ``ff`` and ``ff_bank`` cells is the latest D arrival with at most 10 % clk-Q push-out. The capture test stays for the ``latch`` model.
     - The characteriser's setup search, described in doc/characterisation.rst. tests/test_characterise.py finds the 10 % point of a recorded push-out curve of CP3L_X1 at ss. The ``arcs`` check of ``signoff run signoff/ppl_sg13g2.toml`` re-simulates each setup table at one grid point and passes at tt and ss.
   * - F14
     - Hold judged by a missing Q edge misses a second write inside the window. benches/window_hold.sp at ss showed D falling 250 ps after CLK in a write cycle undoing the write, and D rising 200 ps after CLK in a cycle without a write setting Q, on the schematic and on the extracted netlist, from ``signoff sim signoff/ppl_sg13g2.toml window_hold_cp3l_x1 --corner ss --samples 0`` with and without ``--schematic``.
     - serious
     - Hold is judged by the value of Q after the window has closed, at the lightest load, in cycles with and without a write, and the Liberty takes the larger.
     - The characteriser's hold search. The Liberty of CP3L_X1 gives a hold of 168 ps at tt and 310 ps at ss for a rising D at the fastest slews, from ``python -m characterise build``, and the ``arcs`` check passes its hold at tt and ss. For CSP3L_B4_X1 the cycle without a write sets the hold of D falling, 565 ps at tt, which the ``arcs`` check tries only in a cycle with a write and calls too long. That item is listed as a fault of the sign-off, ``ppl_sg13g2:arcs:CSP3L_B4_X1/*/hold/CLK-D*/fall``.
   * - F15
     - P and PN have no wire limit, so a router or a clock buffer can skew the two pulses until a latch cannot write 0 while STA reports nothing.
     - serious
     - A wire load of 0.010 pF on each of P and PN, max_capacitance on both generator pins, min_pulse_width on PN, the shared fanout bench in all four combinations of 0 and 12.5 fF, and no clock tree or resizing on P and PN in the block.
     - The locked row ``shared_fanout_csp3l_pg_x1`` runs with p_wire and pn_wire in all four combinations. With D well ahead of the clock it passed at tt and ss with a worst ``q_error`` of 0.00044 VDD, and the fault shared_pulse_chain failed it in the ``faults`` check. Since the bench places D at the latch's Liberty setup and hold (F19) the row fails without the fault, so the row, the generator's ``logic`` stand-in and the fault are pending. The Liberty of CSP3L_PG_X1 gives max_capacitance on P and PN as four latch pins plus 0.010 pF, and that of CSP3L_X1 a min_pulse_width on P high and PN low. Keeping P and PN out of clock tree synthesis and resizing is pending on the routed block, ``ppl_sg13g2:routed``.
   * - F16
     - No row required the cells to beat sg13g2_dfrbp_1. The extracted CP3L_X1 of the first floorplan gave energy ratios of 1.12 at activity 0 and 1.02 at activity 0.5 at tt.
     - serious
     - Locked rows for D-Q and energy at activity 0, 0.5 and 1, at most 1 against sg13g2_dfrbp_1 at tt and ss, for CP3L_X1 and per bit for CSP3L_B4_X1. The clk-Q row stays the project's own.
     - The locked ``versus_dfrbp_cp3l_x1`` and ``versus_dfrbp_csp3l_b4_x1`` rows on benches/versus_dfrbp.sp. The D-Q and energy rows of CP3L_X1 pass at tt and ss, as under F20. The CSP3L_B4_X1 rows on benches/versus_dfrbp_bank.sp pass at tt and ss, with worst ratios of 0.496 for D-Q and 0.916, 0.895 and 0.863 for energy at activity 0, 0.5 and 1.
   * - F17
     - Energy from ideal CLK and D sources cancels, since a source takes back on one edge the charge that it gave on the other.
     - moderate
     - CLK and D are driven by sg13g2_inv_1 on separately metered supplies, less the same inverters unloaded.
     - tests/test_energy_method.py gives 29.2 fJ a cycle for one sg13g2_inv_1 driving 20 fF, against 28.8 fJ for C V\ :sup:`2`.

.. list-table:: Findings of the review of the amendments
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F18
     - The push-out setup point lies far after CLK, so a bracket centred on CLK needs several moves, and uncounted moves would break the characterisation stage.
     - serious
     - The setup bracket starts at 1.1 times the settled clk-Q less the D-Q from the cell's own runs, the hold bracket at the window end less the same D-Q, and moves count toward the budget.
     - tests/test_characterise.py finds the 10 % point of tests/cases/pushout_ss.csv, 265 ps after CLK, in eight trials without a move, and counts the trials of a move. The budget check passes with 262 trials at tt and 270 at ss in ``python -m characterise build``.
   * - F19
     - A CSP3L latch is timed against P while its fall path follows PN, so a skew of P and PN moves the real setup and hold past the Liberty's.
     - serious
     - Latch setup and hold are searched with PN shifted both ways by the largest P to PN skew of the generator's arcs between 0 and 12.5 fF, and the Liberty takes the worst.
     - The characteriser measures the generator's skew, PN rising less P falling, with the pins of four latches and none or 12.5 fF of wire on each net, and searches the latch's setup and hold with PN shifted to the least and the greatest skew and to none, as doc/characterisation.rst describes. The skew is larger than this finding assumed, 117 to 191 ps at tt and 196 to 318 ps at ss, because P is an inverter on PN. The ``arcs`` check drives PN as the exact complement of P and calls the setup of D falling too long, which is listed as a fault of the sign-off, ``ppl_sg13g2:arcs:CSP3L_X1/*/setup/P-D/fall``. The shared fanout bench now places D at the latch's Liberty setup before the closing edge of P that each run measures, and at its hold after the next edge, with the values that ``python -m characterise build`` writes to lib/tt/csp3l_x1_constraints.sp and lib/ss/csp3l_x1_constraints.sp. tests/test_shared_fanout.py holds the values and one placement of D against a hand calculation. With D so placed the write of 1 fails in every wire combination at tt and ss, because the latch's constraints are searched at 1 fF and a write of 50 fF needs D through the whole pulse, so the row is pending, ``ppl_sg13g2:spec:shared_fanout_csp3l_pg_x1``.
   * - F20
     - The locked D-Q and energy rows fail on the extracted CP3L_X1, and no core cell starts until every central row passes.
     - serious
     - CP3L_X1 gets its own floorplan and sizing work against the rows. A row still over 1 after three measured designs stays pending with their figures, and the core list may then start.
     - doc/cp3l_x1.rst lists the designs tried and their ratios. The kept design folds each conditional pulse gate and its split path into one write stack, where the architecture has separate pulse gates, and gives the reason. The design before the self-timed write passed every row, with ratios at tt and ss of 0.737 and 0.725 for D-Q, 0.957 and 0.795 for energy at activity 0, 0.941 and 0.853 at activity 0.5, 0.936 and 0.872 at activity 1, and 0.900 and 0.921 for clk-Q, the ss energies at the 2 ns period that F24 showed too short. The self-timed write first missed the energy rows and the clk-Q row at ss, for the Metal1 coupling of the r wire to the clock nets beside it. With a wider output NMOS and r moved to Metal2 under the NMOS row, the ``spec`` check of ``signoff run signoff/ppl_sg13g2.toml`` gives 0.774 and 0.773 for D-Q, 0.914 and 0.918 at activity 0, 0.976 and 0.978 at activity 0.5, 0.997 and 0.996 at activity 1, and 0.950 and 0.971 for clk-Q, all met.
   * - F21
     - Setup is negative, so data arriving after CLK passes STA and is captured by the cell, while a positive-edge model samples the old D.
     - moderate
     - The models use ``$setuphold`` with delayed CLK and D and sample the delayed D.
     - verilog/CP3L_X1.v is written so. Icarus Verilog 13 and Verilator make the delayed signals plain copies, so the test in tests/test_verilog.py that drives D inside the negative setup is an expected miss, listed as ``library:check:verilog_delayed_data``.
   * - F22
     - A CLK high width found with settled data is too short for data at the setup limit, which writes later.
     - moderate
     - The CLK high width is searched with D arriving at that table point's setup time.
     - The characteriser's pulse width search. CP3L_X1 needs 130.4 ps at tt and 211.1 ps at ss, from ``python -m characterise build``, and the ``arcs`` check passes the widths at tt and ss.

.. list-table:: Findings of the third review
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F23
     - S and R returned to rest when clk_delay_n fell, whether Q had switched or not, so the window had to cover the whole swing of the load, and the hold of a cycle without a write was 0.60 ns at tt and 1.09 ns at ss.
     - serious
     - A self-timed write, with S and R held by a half-latch until QB or QD shows Q written, the shortest chain that writes at tt, ss, ff, sf and fs, and locked hold rows.
     - CP3L_X1 holds fall_n and s through a hold NMOS gated by r or s_b, and its chain has two devices a stage, as doc/cp3l_x1.rst describes with the corner at which one device a stage fails. benches/window_hold.sp searches the hold of a cycle without a write for D rising and falling, and the ``spec`` check of ``signoff run signoff/ppl_sg13g2.toml`` passes window_hold_cp3l_x1_tt at 0.159 ns and window_hold_cp3l_x1_ss at 0.298 ns. tests/test_benches.py runs the bench on the extracted cell at tt and compares the hold of each edge with the characteriser's hold of the same cycle, within a tolerance that a swapped edge or a doubled hold exceeds. The characteriser's write check runs with the ff, sf and fs models, with its tests in tests/test_characterise.py. benches/window_hold_bank.sp searches the same hold for every bit of the bank and gives 0.771 ns at tt and 1.379 ns at ss, both for D rising, from ``signoff sim signoff/ppl_sg13g2.toml window_hold_csp3l_b4_x1 --samples 0``. tests/test_window_hold_bank.py runs it on a stand-in bank and compares it at tt with the characteriser's hold of the same cycle. The bank's rows are pending, ``ppl_sg13g2:spec:window_hold_csp3l_b4_x1_tt`` and ``_ss``, until the bank has the self-timed write.
   * - F24
     - At a 2 ns period the ss window is cut by the falling CLK, so the energy of a cycle reads low.
     - moderate
     - CLK stays high for at least twice the window, and the energy deck stops with an error when the chain's last node has not reached its rail before CLK falls.
     - benches/chain_settling.sp, sourced by benches/versus_dfrbp.sp after each energy run, with tests/test_versus_settling.py on a stand-in chain just inside and just past half the CLK high time and 10 % of the rail. At 2 ns the check stopped the ss run of the present cell, whose clk_delay_n fell 507 ps after CLK with CLK high for 996 ps, so the bench runs at 2.5 ns. ngspice 45 aborted on the stand-in deck at 2.5 ns with D changing 1.7 ns into the cycle, and at 3 ns with 1.9 ns, so D changes at 1.8 ns. The cause of the abort was not found.
   * - F25
     - A chain of single-device stages still wrote at ss, so short_pulse_chain was caught only by the tt write.
     - serious
     - A row of the CP3L_X1 write at ss alone, which the fault must fail.
     - pulse_write_cp3l_x1_ss passes at 0.00013 VDD in ``signoff run signoff/ppl_sg13g2.toml``. tests/faults/short_pulse_chain.patch feeds the last device of each stack and its pull-up from clk_n in place of clk_delay_n, in schematic and layout, which bypasses both stages. The ``faults`` check shows it failing pulse_write_cp3l_x1_ss with 1.0 VDD.
   * - F26
     - The hold rows might be out of reach, and without a rule for unmet hold rows the core list could never start.
     - serious
     - Hold rows come under the three-design rule with signoff's ``out_of_reach`` record.
     - Both hold rows of CP3L_X1 pass with the second design measured, so no record is needed for them. The bank's rows are pending. Three designs of the bank have been measured, the built one in the sign-off and two self-timed ones in runs outside it, and the CSP3L cells document lists their holds under Designs tried for the self-timed write. The specification's ``out_of_reach`` record for these rows is not set, because the locked limits are not the project's to edit.
   * - F27
     - A patch that removes one device a stage passes the slow-corner row, so the faults check would fail on every landing.
     - serious
     - The patch shortens the chain by as much as a schematic run shows the ss write needs to fail, and names that run.
     - On the schematic at ss, one device a stage wrote with 0.00029 VDD and the bypass of both stages failed with 1.0 VDD, from ``signoff sim signoff/ppl_sg13g2.toml pulse_write_cp3l_x1 --schematic --corner ss --samples 0`` on copies with each change. The patch takes the bypass and names that run.
   * - F28
     - At 280 s of sign-off and 140 s of characterisation a cell, the ten core cells would need about 76 min.
     - serious
     - A budget per cell, 100 s of characterisation and 120 s of sign-off on 2 cores, with named cuts in order, and no core cell before the central cells are within it.
     - The characteriser prints each cell's trials, CPU and elapsed time, and CI prints them with each stage's time. signoff reports seconds per check and not per cell, so CI prints those and the seconds of each cell's tool runs from ``python -m report.signoff_time``, whose tests are in tests/test_signoff_time.py. CP3L_X1 now takes 138 s and 136 s of CPU at tt and ss, against 297 s and 323 s before, as doc/characterisation.rst gives. The central cells are not yet within the budget, which stays pending as ``library:figure:cell_budget``.
   * - F29
     - With the clock stopped and D opposite to Q, leakage into a floating S can start a write with no clock edge, and a D glitch in the window can leave S part-way.
     - serious
     - S and R held at rest by a pull-up that the window switches off, and a keeper bench that stops CLK low and high for 100 us at ss with D opposite to Q and drives a D glitch inside the window.
     - The pull-ups of each stack node are the complement of its stack and hold, as doc/cp3l_x1.rst describes, so the node is pulled up whenever it is not pulled down. benches/keeper_hold.sp adds the two stopped-clock cases and 50 ps glitches of D from -60 to 300 ps after CLK, and keeper_hold_cp3l_x1 passes with a worst of 0.028 VDD at tt and 0.024 VDD at ss in ``signoff run signoff/ppl_sg13g2.toml``. tests/test_benches.py runs the bench on a stand-in cell. benches/keeper_hold_latch.sp has the same cases for CSP3L_X1, with P held low and then high for 100 us on a second latch driven from the bench, and 50 ps glitches of D inside a pulse of the generator. The stopped-pulse cases pass with at most 0.0013 VDD, but a glitch moves Q by 1.03 VDD at tt and 0.53 VDD at ss, because the latch's NAND and NOR take D directly while P is high, so ``ppl_sg13g2:spec:keeper_hold_csp3l_x1`` is pending. tests/test_keeper_hold_latch.py runs the bench on stand-ins.
   * - F30
     - A hold bracket that starts at the window end less the light-load write moves about three times at ss.
     - moderate
     - The hold bracket starts at the end of the window, and a test case has a bracket that must move.
     - characterise/groups.py centres the hold bracket on the window end, and tests/test_characterise.py holds the centre there and has a case whose bracket must move.
   * - F31
     - A skew rule of 1.3 times breaks for small or negative constraints.
     - moderate
     - The largest skew may move the latch's setup and hold by at most 40 ps at tt and 60 ps at ss, in either direction.
     - Pending, ``library:check:latch_skew_bound``. A generator with P and PN ending from one node kept the skew within -12 to 11 ps at tt and -32 to 11 ps at ss on the schematic, but put the bank's energy at activity 0 over the limit, as the CSP3L cells document gives under Designs tried for the self-timed write.

.. list-table:: Findings of the project's runs
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A bank bit written 0 while the other bits hold 0 falls 12 % sooner than its one table.
     - serious
     - A second fall arc, whose when holds the other bits at 0, in Liberty and Verilog.
     - tests/test_bank_bit_delay.py and tests/test_verilog.py
