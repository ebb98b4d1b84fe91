Design review
=============

This document is the project's review table for ppl_sg13g2. The first table lists the findings F1 to F12 of the design review of the architecture, and the second lists five cases of a second review of the architecture with the simulation that checked each where one was run. Every row gives the failing case, the fix and the test or run that covers it. An item that is not built yet is marked pending with its key in signoff/pending, and a run is cited by the command that made it.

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
     - ``pulse_write_cp3l_x1`` with a CLK slew of 375 ps, as under F8. The ff write check is pending, ``library:check:ff_write``.
   * - F2
     - Without its output keeper a floating Q drifts only millivolts during the logic vectors, so the missing keeper fails no vector.
     - serious
     - A keeper hold bench for each cell pulls 1 uA against Q for 10 ns after each write.
     - Pending, ``ppl_sg13g2:spec:keeper_hold_cp3l_x1``, and the fault that must fail it, ``library:fault:open_keeper``.
   * - F3
     - A trial on the failing side has no Q edge, so stopping on every failed measurement stopped every constraint search. The bisection also could not leave its bracket.
     - moderate
     - A missing Q edge is the result "not captured". Both ends of the bracket are simulated first and must disagree, otherwise the build stops and names the deck.
     - Characteriser unit tests with a bracket whose ends agree, a deck that does not converge and a garbled measure line. Pending, ``ppl_sg13g2:liberty`` and ``ppl_sg13g2:arcs``.
   * - F4
     - The characterisation was estimated at 27 to 140 min on 2 cores against a 20 min stage.
     - serious
     - Trials are counted per cell and corner against a budget that a test enforces. Each trial is a short transient with one state-setting edge and one measured edge, brackets are 64 ps in six steps, constraint grids start at 2 by 2, the bits of a bank are searched together and each arc group has one deck. The budget is measured on CP3L_X1 and CSP3L_B4_X1 at ss on 2 cores before the table is settled.
     - Trial count test, pending, ``library:check:trial_budget``.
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
     - Liberty writer test on the axis and the Liberty checks of signoff. Pending, ``ppl_sg13g2:liberty`` and ``ppl_sg13g2:arcs``.
   * - F8
     - The write limit was tied to the design's own pulse, and a five-stage chain of 120 to 145 ps cannot cover the ss write of loads up to 0.3 pF, which takes 365 ps at 39 fF.
     - serious
     - Q max_capacitance is fixed at 0.04 pF for X1 and 0.08 pF for X2, and the benches run at 1.25 times it. The delay chain is sized for the ss write, and the hold of a cycle without a write is reported as the window.

       In CP3L_X1 the chain is odd, a clock inverter and two delay stages. The first stage slows only the rising edge through five stacked 0.15 um PMOS and the second slows only the falling edge through five stacked 0.15 um NMOS. It is sized for the write of 50 fF at ss.
     - ``pulse_write_cp3l_x1`` on benches/pulse_write.sp at ss, with a CLK slew of 375 ps and 50 fF.

       On the schematic ``q_error`` is 0.00070 VDD and at most 0.0014 VDD over 30 mismatch samples, from ``signoff sim signoff/ppl_sg13g2.toml pulse_write_cp3l_x1 --schematic --corner ss``.

       On the extracted netlist ``q_error`` is 0.000065 VDD at 50 fF, and the cell still writes 70, 90 and 110 fF with ``q_error`` of 0.0017, 0.010 and 0.033 VDD, from ``signoff sim signoff/ppl_sg13g2.toml pulse_write_cp3l_x1 --corner ss --samples 0 --at cload=50f,70f,90f,110f``.

       In ``signoff run signoff/ppl_sg13g2.toml`` the row holds at tt and ss, and the mismatch row holds over 30 samples at tt.

       The fault is pending, ``library:fault:short_pulse_chain``.
   * - F9
     - The CI stage table left out the study, the routed block and the fault builds.
     - moderate
     - The stage table totals 51 min on 2 cores. Fault builds redo layout and extraction only, and the block runs beside the characterisation on the committed Liberty.
     - .ci/run prints the time of the install, views, pytest and signoff stages. The fault builds are pending, ``library:fault:short_pulse_chain``, ``library:fault:open_keeper`` and ``library:fault:shared_pulse_chain``, and so are the study, ``library:study:comparison``, and the routed block, ``ppl_sg13g2:routed``.
   * - F10
     - The gap between the device rows holds only one Metal1 wire, so P and PN cannot cross the latches of a bank on Metal1.
     - serious
     - P and PN run on two horizontal Metal2 lines, which are obstructions in the LEF.
     - CP3L_X1 needs Metal2 as well. Vertical Metal2 straps join the PMOS and NMOS drains of its inner nodes, with short horizontal pieces over the device rows, so that the five Metal1 tracks in the channel between the rows can pass under them. Every Metal2 shape is an obstruction in its LEF, and the cell passes the kit's DRC and the abutment, LVS (44 devices), extraction, LEF and originality checks of ``signoff run signoff/ppl_sg13g2.toml``.

       The P and PN lines of the bank are pending, ``ppl_sg13g2:drc:CSP3L*``, ``ppl_sg13g2:lef:CSP3L*`` and ``ppl_sg13g2:routed``.
   * - F11
     - A rule that a pin must cover a track crossing is no property of a cell, because the tracks fall on another phase at every site and row.
     - minor
     - The rule is dropped. Pins are at least the kit's size with room for a Via1 landing, and the routed block proves pin access.
     - The signal pins of CP3L_X1 are Metal1 boxes of 0.33 um by 0.33 um or larger. Pin access with every row cell in several placements is pending on the routed block, ``ppl_sg13g2:routed``.
   * - F12
     - OpenSTA uses the CLK to P and PN arcs of the shared generator, but signoff never simulates them again.
     - moderate
     - A project test compares the pulse start and end from those arcs with an ngspice run at one grid point at tt and ss.
     - Generator arc test, pending, ``library:check:generator_arcs``.

.. list-table:: Cases of the second review of the architecture
   :header-rows: 1
   :widths: 4 18 32 24 10 12

   * - Case
     - Failing case
     - Simulation
     - Fix
     - Status
     - Covered by
   * - 1
     - A setup found by capture lets D arrive after the Q time that the Liberty promises.
     - benches/late_data.sp at ss and 1 fF. The row ``late_data_cp3l_x1`` has no limit and serves the characteriser.

       On the schematic clk-Q is 449 ps with D rising 330 ps after CLK and 298 ps with D settled long before, from ``signoff sim signoff/ppl_sg13g2.toml late_data_cp3l_x1 --schematic --corner ss --samples 0``. On the extracted netlist the same two figures are 458 ps and 440 ps, from ``signoff sim signoff/ppl_sg13g2.toml late_data_cp3l_x1 --corner ss --samples 0``.

       The case holds. A setup taken from capture would let STA launch Q 151 ps early on the schematic and 18 ps early on the extracted netlist, whose window is longer.
     - In the characteriser, the setup of ff and ff_bank cells is the latest D arrival with at most 10 % clk-Q push-out, searched in a bracket centred on the CLK edge. The capture test stays for the latch model only.
     - not built yet
     - Pending, ``library:check:setup_pushout``.
   * - 2
     - The hold criterion misses a second write while the window is still open.
     - benches/window_hold.sp at ss and 1 fF, from ``signoff sim signoff/ppl_sg13g2.toml window_hold_cp3l_x1 --schematic --corner ss --samples 0``.

       In a write cycle where D falls 250 ps after CLK, Q peaks at 0.35 V and ends at 0 V, so the write is undone. In a cycle without a write where D rises 200 ps after CLK, Q ends at 1.08 V. The late data is captured, so the failure is an edge and not a missing edge. The extracted run at ss, ``signoff sim signoff/ppl_sg13g2.toml window_hold_cp3l_x1 --corner ss --samples 0``, gives the same final values.

       The case holds.
     - Hold is judged by the final value of Q after the window has closed, at the lightest load, in cycles with and without a write. The larger of the two goes into the Liberty.
     - not built yet
     - Pending, ``library:check:hold_final_value``.
   * - 3
     - The P and PN wiring has no limit, and PN is never timed.
     - None. CSP3L_PG_X1 and CSP3L_X1 are not built.
     - P and PN each get a maximum wire load, a write bench at 1.25 times that load and max_capacitance on their generator pin. Neither net has buffers, and the PN pulse width is checked. The rule goes into the architecture for those cells.
     - not built yet
     - Pending, ``library:check:pulse_wiring``.
   * - 4
     - No row requires the cells to beat sg13g2_dfrbp_1 in delay or energy.
     - benches/versus_dfrbp.sp on both schematics, from ``signoff sim signoff/ppl_sg13g2.toml versus_dfrbp_cp3l_x1 --schematic --corner tt --samples 0`` and the same at ss. Every ratio is below 1: energy 0.74, 0.71 and 0.70 at activity 0, 0.5 and 1, D-Q 0.45 and clk-Q 0.93 at tt, and 0.72, 0.71, 0.70, 0.44 and 0.96 at ss. The CP3L_X1 schematic carries no drain and source areas, which favours it.

       On the extracted netlists in ``signoff run signoff/ppl_sg13g2.toml`` the ratios are 1.12, 1.02, 0.99, 0.73 and 1.35 at tt, and 0.89, 0.90, 0.90, 0.73 and 1.40 at ss.
     - The project's own rows ``versus_dfrbp_cp3l_x1_energy_a0``, ``_energy_a05``, ``_energy_a1``, ``_dq`` and ``_clkq`` on benches/versus_dfrbp.sp each hold the ratio of CP3L_X1 to sg13g2_dfrbp_1 under a limit of 1.
     - fixed by the rows; three rows are still open
     - The five ``versus_dfrbp_cp3l_x1`` rows. The energy rows at activity 0 and 0.5 and the clk-Q row are pending with their causes in signoff/pending.
   * - 5
     - Energy taken from ideal CLK and D sources cancels to zero.
     - One sg13g2_inv_1 driving 20 fF takes 29.2 fJ a cycle after the unloaded inverter is subtracted, against 28.8 fJ for C V\ :sup:`2`, in tests/test_energy_method.py.
     - benches/versus_dfrbp.sp drives CLK and D of both cells through identical sg13g2_inv_1 drivers on separately metered supplies and subtracts an unloaded copy of the drivers.
     - fixed
     - tests/test_energy_method.py, which checks the method against C V\ :sup:`2` on a known capacitor.
