Characterisation
================

The characteriser in characterise/ turns the netlist that ``signoff extract`` writes for each cell into Liberty at tt and ss and into the Verilog models. It simulates nothing but that extracted netlist, with the same model sections, supply, temperature and ngspice start-up file as the sign-off, so that the sign-off's own simulations of the tables agree with them. CP3L_X1 is an ``ff`` and CSP3L_B4_X1 an ``ff_bank`` of four bits, and both are characterised as self-pulsed cells. CSP3L_X1 is a ``latch`` enabled by P, and CSP3L_PG_X1 is the pulse generator, which has no static logic. Beside each Liberty file the characteriser writes the setup and hold tables of CSP3L_X1 against P as SPICE parameters, csp3l_x1_constraints.sp, which the shared fanout bench reads to place D.

``make characterise`` extracts the cells and runs ``python -m characterise build``. The Liberty files go to build/lib/tt/ppl_sg13g2_typ_1p20V_25C.lib and build/lib/ss/ppl_sg13g2_slow_1p08V_125C.lib, and the models to build/verilog. ``make views`` copies them into lib/ and verilog/, where the ``rebuilt`` check of the sign-off holds them equal to a fresh build.

Runs
----

The work of a cell at a corner is split into groups. Each group writes plain ngspice decks into build/characterise/CELL/CORNER/GROUP and runs them in batch mode with one thread and seed 1. A deck lists its trials one after another in its ``.control`` section, so the models are loaded once per deck, and a pool runs one deck per core. Each trial prints its measurements as ``result TRIAL NAME VALUE`` lines. A missing, repeated or unreadable line, an ngspice error, a failed measurement, a run that does not converge or a deck that runs past 30 minutes stops the build with the name of the deck. The only measurement allowed to be absent is the Q crossing of a trial whose Q did not reach the new value, which is the result "not captured".

Each deck drives every input of the cell from its own PWL source and loads every output with its own capacitor. The nodes take the port names in lower case without brackets, so D[2] of the bank is d2. Inputs are straight ramps whose 20 % to 80 % time is the slew. A trial of a self-pulsed cell has one clock edge that sets the state and one or two measured edges, at fixed times.

.. list-table:: Trial timing
   :header-rows: 1

   * - Event
     - Time
   * - CLK edge A, sets the stored value
     - 0.3 ns
   * - D settles for edge B
     - 2.9 ns
   * - CLK edge B, measured
     - 3.6 ns
   * - CLK edge C, measured in delay and pulse width trials
     - 7.2 ns
   * - CLK high time
     - 2.4 ns
   * - Q read after edge B in constraint trials
     - 3.0 ns after the edge

The CLK high time exceeds the longest window, 1.31 ns after the clock edge at ss with the slowest clock, so no trial ends its window through the falling clock unless it means to. Delay trials take a 5 ps step. Trials that judge a value rather than time an edge take 10 ps.

Self-pulsed cells
-----------------

.. list-table:: Groups of a self-pulsed cell
   :header-rows: 1

   * - Group
     - Trials
     - Result
   * - delay
     - 49
     - clk-Q, transition and internal energy of Q rising and falling, at 7 CLK slews by 7 loads
   * - power
     - 8
     - input capacitance, input energy at 7 slews, leakage in 8 states
   * - constraints
     - 12 references and the searches
     - setup and hold, 2 clock slews by 2 data slews, rise and fall
   * - pulse
     - two searches
     - CLK high and low width at the first clock slew
   * - write check
     - 3
     - the pulse write at ff, sf and fs, outside the count

The CLK slew axis is 0.0186, 0.0575, 0.0966, 0.135, 0.174, 0.237 and 0.30 ns and ends at the specification's CLK max_transition. The load axis is 0.001, 0.004, 0.0085, 0.0145, 0.0234, 0.031 and 0.04 pF and ends at the X1 max_capacitance of Q. The constraint tables use the first and last slew for both CLK and D. The latch uses the same axes for P and D.

Every trial of the bank drives all four bits and measures each of them in the same run, so the bank takes the trials of one ``ff``, with one more delay trial for each table point. Its Liberty gives each bit its own tables.

Delay and energy
~~~~~~~~~~~~~~~~

A delay trial writes 0 with edge A, 1 with edge B and 0 with edge C, and measures clk-Q from CLK at 50 % to Q at 50 % and the 20 % to 80 % transition of each write. The internal energy of an edge is the charge that VDD delivers from the start of the clock ramp to the start of the falling clock, times VDD, less the mean leakage over that time. The rising edge also gives up the C V\ :sup:`2` that charges the load. In the bank all four bits write at once. Each bit's table holds a quarter of that energy and three quarters of the energy of a rising CLK without a write, which is the energy of a cycle in which that bit alone writes.

A falling write of a bank bit discharges the bit's fall_in_n node through its transmission gate into PN, and every bit that holds 1 before the edge has that gate open. PN therefore falls later the more bits hold 1, and the fall of Q with it, while P, an inverter on PN, sees the other bits' load on both nets and the rise of Q hardly moves. The delay trial writes all four bits together, which is the slowest fall. A second trial at every table point writes 1 into bit 0 alone with its first edge, and each later edge moves the 1 on to the next bit, so that every bit is written 0 while the other bits hold 0. That is the fastest fall. Its cell_fall and fall_transition form a second ``rising_edge`` arc of the bit, whose ``when`` holds every other Q at 0. OpenSTA takes both arcs, the second for the earliest arrival and the first for the latest.

The power trials toggle CLK with D equal to Q and toggle D with CLK low, each in both states of Q, and give the Liberty's input energy per state. The capacitance of an input is the charge that its source delivers over the ramp and 100 ps after it, over VDD, taken at the first slew as the mean of both states of Q. The bank moves every D together, so each D takes a quarter of the energy of a D edge, and its CLK energy is that of the whole cell.

Leakage
~~~~~~~

The stacked nodes of the delay chain charge through leakage alone and take far longer than any transient to settle. A transient therefore walks the cell through every state of CLK, D and Q and reads every inner node at the end of each. One operating point then holds a copy of the cell per state, each with its nodes set to those values, and the current of its own VDD source is the leakage of that state. The nodes of a subcircuit placed in the cell are named by its instance, as ngspice names them. The bank's states hold every bit at the same D and Q. Without the inner nodes the operating point of the bank with CLK high, D high and Q low settles with every Q high, so setting Q alone is not enough.

Constraints
~~~~~~~~~~~

Setup is the latest D arrival at which Q still reaches its 50 % point no later than 1.1 times the settled clk-Q of that clock slew at the lightest load, so that a timing tool that launches Q at the settled clk-Q is never early. Hold is the earliest time after CLK from which a change of D no longer changes Q, judged by the value of Q after the window has closed at the lightest load. In a cycle without a write Q must also stay within 10 % of its rail throughout. A hold is searched in a cycle without a write and then tried once in a cycle with a write at that value. Where the write fails there, it is searched from that value upward, and the Liberty takes the larger.

Each search bisects a 64 ps bracket in six steps to 1 ps and reports the passing end. Both ends are simulated first and must disagree. While they agree the bracket moves by its width toward the boundary, at most four times, and then the build stops and names the deck. Each move takes the place of one bisection step, so a search never takes more than eight trials, and a search that moved once ends within 2 ps.

The brackets start from reference trials in the same group. Setup starts at 1.1 times the settled clk-Q less the D-Q of D arriving at that time. Hold starts at the end of the window itself, because the hold of a cycle without a write is close to the whole window. The window of CP3L_X1 ends where clk_delay_n falls through half the supply in a cycle without a write. That of a bank bit ends where P falls for D rising and where PN rises for D falling, since P closes the rise path and PN the fall path. The first grid point pays for any bracket moves, and the other three start where it ended, shifted by its error.

The window of CP3L_X1 and of a bank bit can close before D at the push-out limit gets through, mostly for D falling at the slowest slews. Such a bit's setup bracket starts as if its D-Q were 1.1 times its settled clk-Q, which puts it on the CLK edge.

A trial of the bank carries one value of each bit's search for the same grid point, constraint and edge, and each bit's D makes its edge at its own offset. The bits' searches therefore run in the same rounds and cost the trials of one.

Pulse width
~~~~~~~~~~~

The CLK high width is searched with D arriving at the setup time of the first grid point, for a write of 1 and a write of 0 in one trial, because late data needs the longest window. In the bank each D arrives at its own bit's setup time and every bit must be written. The CLK low width is searched between a write of 0 and a write of 1 on the following edge. Its bracket starts at the time that the chain of CP3L_X1 takes to return to rest after CLK falls. The chain of the bank is inside its generator and its nodes are not read, so that search starts at its floor. A width under the ramp of the clock edge is meaningless, so the ramp is the floor of both searches.

Write check
~~~~~~~~~~~

The sign-off proves the write at tt and ss only. The build therefore runs benches/pulse_write.sp for CP3L_X1 and benches/pulse_write_bank.sp for CSP3L_B4_X1 on the extracted netlist, at 375 ps and 50 fF, at each corner of the table below. Each corner is a run of its own in build/characterise/CELL/write/CORNER. The build prints the q_error of every corner and stops when any of them exceeds 0.1, naming each corner that fails.

.. list-table:: Corners of the write check
   :header-rows: 1

   * - Corner
     - Models
     - VDD
     - Temperature
   * - ff
     - ``mos_ff``, ``dio_ff``
     - 1.32 V
     - -40 C
   * - sf
     - ``mos_sf``, ``dio_tt``
     - 1.20 V
     - 25 C
   * - fs
     - ``mos_fs``, ``dio_tt``
     - 1.20 V
     - 25 C

The ff run takes the supply and temperature of the kit's fast_1p32V_m40C Liberty. The kit has no Liberty for sf and fs, so they run at the typical supply and temperature, and its diode models have no sections for them.

Latch
-----

CSP3L_X1 is open while P is high. P and PN are driven in every trial as complementary ramps with the same slew, and a latch trial sets the state with a pulse at 0.3 ns.

.. list-table:: Groups of the latch
   :header-rows: 1

   * - Group
     - Trials
     - Result
   * - delay
     - 49
     - P to Q and D to Q delay, transition and internal energy, at 7 slews by 7 loads
   * - power
     - 9
     - capacitance of D, P and PN, input energy at 7 slews, leakage in 6 states
   * - constraints
     - 16 searches, one trial of each at the other skew, and any further searches
     - setup and hold against the falling P, 2 P slews by 2 data slews, rise and fall
   * - pulse
     - one search
     - P high width at the first slew

A delay trial opens P for 1.8 ns at 3.1 ns with D at 1 and again at 5.9 ns with D at 0, and measures the P to Q arcs of Q rising and falling. P then stays open, D rises 1.8 ns later and falls 1.8 ns after that, and these two edges give the D to Q arcs. P and D share the slew of the table point, so each arc is timed at the slew of its own pin. Each energy is taken over 1.8 ns less the ramp from the start of its edge, and Q must be within 10 % of its rail at the end. With a 1.2 ns window Q of the extracted latch had not reached its rail at 0.30 ns and 0.04 pF. The leakage states are reached by a transient and solved as operating points from its node voltages, as for the self-pulsed cells, because Q alone does not decide the state of the keeper.

Setup is the latest D arrival before P falls that Q still captures after the pulse. A missing Q edge is the result "not captured". Hold is the earliest time after P falls from which a change of D no longer changes Q, judged by Q after the pulse, and Q may not cross half the supply after P falls. Both are taken in a write cycle with a 1.0 ns pulse, at the lightest load. A setup bracket starts at the D to Q delay of the first slew and load plus a quarter of the P ramp, because a slow P closes the latch before its midpoint, and a hold bracket starts at the negative of that. The two points of the first data slew pay for any bracket moves, and each point of the other data slew starts where the point of its P slew ended.

The fall path of the latch closes when PN rises, and the generator does not make PN the exact complement of P. Its skew is the time of PN rising less that of P falling, measured by the generator with the pins of four latches on each net and none or 12.5 fF of wire on each of P and PN, at the first and last CLK slew. The Liberty models PN as the exact complement of P, so a skew of zero is one of the cases too. Setup is searched with PN shifted by the least skew or zero, whichever is earlier, and hold by the greatest skew or zero, whichever is later, since these close the fall path earliest and latest. The brackets of D falling start shifted by the same skew. The result is then tried once with the other skew. Where it fails there, it is searched again from that value upward, and the Liberty takes the larger. The latch is therefore characterised in the same build as the generator, which in turn needs the latch's pin capacitance for its limits.

The P high width is searched with D settled, for a write of 1 and a write of 0. The Liberty gives the same value as the high width of P and the low width of PN.

Generator
---------

CSP3L_PG_X1 makes one pulse on every rising CLK. Its max_capacitance on each of P and PN is the capacitance of that pin of four CSP3L_X1 latches at the same corner plus the specification's 0.010 pF of wire. The load axis of each net is the register's load axis scaled to end at that limit, and a delay trial loads both nets at the same point of their axes.

.. list-table:: Groups of the generator
   :header-rows: 1

   * - Group
     - Trials
     - Result
   * - delay
     - 49
     - start and end of P and PN, their transitions, the pulse energy and the CLK capacitance, at 7 CLK slews by 7 loads
   * - skew
     - 8
     - PN rising less P falling, with none or 12.5 fF of wire on each net, at the first and last CLK slew
   * - power
     - 1
     - leakage with CLK low and high

Both edges of a pulse follow the same rising CLK, so each output has one ``rising_edge`` timing group related to CLK whose tables name the edge of that pin.

.. list-table:: Pulse edges in the Liberty
   :header-rows: 1

   * - Pin
     - Pulse start
     - Pulse end
   * - P
     - ``cell_rise``, ``rise_transition``
     - ``cell_fall``, ``fall_transition``
   * - PN
     - ``cell_fall``, ``fall_transition``
     - ``cell_rise``, ``rise_transition``

A trial checks that P and PN are back at rest before CLK falls and 1.2 ns after it. The energy of the whole pulse, less the C V\ :sup:`2` of both loads and the leakage, is the ``rise_power`` of P. The release of the chain after CLK falls is the ``fall_power`` of CLK, over 1.2 ns at the lightest load. The CLK capacitance is taken at the first slew and the lightest load.

Budget
------

The characteriser prints the trials and CPU seconds of every cell and corner, and stops the build when a count passes its budget.

.. list-table:: Trial budget per corner
   :header-rows: 1

   * - Cell group
     - Budget
   * - self-pulsed cell, CP3L_X1 and CSP3L_B4_X1
     - 277
   * - CSP3L latch
     - 254
   * - generator
     - 59

.. list-table:: Measured cost, from ``python -m characterise build`` with its default of one job a core on 8 cores
   :header-rows: 1

   * - Cell
     - Trials at tt
     - CPU at tt
     - Trials at ss
     - CPU at ss
   * - CP3L_X1
     - 246
     - 130 s
     - 238
     - 124 s
   * - CSP3L_B4_X1
     - 271
     - 532 s
     - 271
     - 578 s
   * - CSP3L_X1
     - 210
     - 74 s
     - 210
     - 73 s
   * - CSP3L_PG_X1
     - 58
     - 24 s
     - 58
     - 24 s

That run took 3 min 32 s of wall time for both corners and 1559 s of CPU. A trial of CP3L_X1 now costs about 0.6 s of CPU, against 1.2 s with the window that covered the whole write, because its trials run to the end of a window of about a third the length. A trial of the bank costs about 2 s. The 49 trials of the fall with the other bits at 0 run five clock edges each, and they added about 200 s of CPU a corner to the 331 s and 356 s of the run before them.

The bank alone at ss on 2 cores, from ``taskset -c 0,1 python -m characterise build CSP3L_B4_X1 --corners ss --jobs 2`` with the other cores busy with other runs, took 222 trials, 684 s of CPU and 367 s of wall time, with its ff write check. The budget of 277 trials holds, but the CPU time is 2.4 times what the budget table's 0.4 s a trial for 40 devices, scaled to the bank's 128 devices, would give. In the CI run of the commit that added this paragraph, the four cells took 1138 s for both corners on 2 cores, inside the 20 minutes of the architecture's stage table, and the whole of CI took 3569 s of its 60 minutes.

Results
-------

The figures of CP3L_X1 below and the bank's falls with every other bit at 0 come from ``python -m characterise build``, the run of the table above. Those of the other cells come from an earlier run of the same command with ``--jobs 6``, whose values the later runs moved by no more than 2 ps.

.. list-table:: CP3L_X1
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - clk-Q rise and fall, 0.0186 ns, 0.001 pF
     - 127.2 and 160.7 ps
     - 209.7 and 265.0 ps
   * - clk-Q rise and fall, 0.0966 ns, 0.0234 pF
     - 241.6 and 235.0 ps
     - 376.0 and 370.2 ps
   * - setup, D rising and falling, fastest slews
     - 19.0 and 64.0 ps
     - 28.3 and 104.0 ps
   * - setup, worst of the table
     - 172.0 ps
     - 232.0 ps
   * - hold, D rising and falling, fastest slews
     - 156.9 and 100.8 ps
     - 299.1 and 195.0 ps
   * - hold, worst of the table
     - 241.5 ps
     - 407.6 ps
   * - CLK high and low width
     - 130.7 and 166.9 ps
     - 213.0 and 299.8 ps
   * - CLK capacitance, rise
     - 4.24 fF
     - 4.24 fF
   * - mean leakage
     - 205 pW
     - 1255 pW

The setup is positive at the fastest slews, because the 10 % push-out of clk-Q is reached by data that arrives before CLK. The fall stack takes D through the data inverter, one stage later than the rise stack, and its setup is the longer. The hold of CP3L_X1 follows its window. A change of D after the window has closed can no longer start a write, and a write that has started completes on its own, so the hold is the time until clk_delay_n closes both stacks.

.. list-table:: CSP3L_PG_X1, CLK slew 0.0966 ns and the last load of each net
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - P start and end
     - 282.0 and 860.1 ps
     - 444.3 and 1508.1 ps
   * - P pulse width
     - 578.2 ps
     - 1063.9 ps
   * - PN start and end
     - 135.2 and 684.2 ps
     - 202.7 and 1215.0 ps
   * - PN pulse width
     - 549.0 ps
     - 1012.2 ps
   * - max_capacitance of P and PN
     - 0.02310 and 0.02348 pF
     - 0.02307 and 0.02340 pF
   * - PN rising less P falling, least and greatest
     - -190.6 and -116.8 ps
     - -317.6 and -195.4 ps
   * - CLK capacitance, rise
     - 4.74 fF
     - 4.57 fF

P is an inverter on PN, so each edge of P follows the same edge of PN by the delay of that inverter into its load, and PN ends 117 to 191 ps before P at tt and 196 to 318 ps before it at ss.

.. list-table:: CSP3L_X1
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - P to Q rise and fall, 0.0186 ns, 0.001 pF
     - 87.8 and 126.7 ps
     - 141.8 and 204.3 ps
   * - P to Q rise and fall, 0.0966 ns, 0.0234 pF
     - 184.4 and 220.6 ps
     - 274.5 and 338.1 ps
   * - D to Q rise and fall, 0.0966 ns, 0.0234 pF
     - 157.3 and 202.6 ps
     - 235.3 and 312.5 ps
   * - setup, D rising and falling, fastest slews
     - 45.0 and 285.7 ps
     - 70.4 and 467.1 ps
   * - setup, worst of the table
     - 427.9 ps
     - 632.4 ps
   * - hold, D rising and falling, fastest slews
     - -37.0 and -88.1 ps
     - -58.4 and -135.5 ps
   * - hold, worst of the table
     - -37.0 ps
     - -58.4 ps
   * - P high width
     - 113.7 ps
     - 181.3 ps
   * - D, P and PN capacitance, rise
     - 2.86, 3.19 and 3.39 fF
     - 2.75, 3.23 and 3.41 fF
   * - mean leakage
     - 146 pW
     - 970 pW

The fall path follows PN, which closes it 117 to 318 ps before P falls, so the setup of D falling is longer than that of D rising by about the skew. Its hold is set by PN as the exact complement of P, the latest of the cases.

.. list-table:: CSP3L_B4_X1, bit 0, the other bits within 1 ps
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - clk-Q rise and fall, 0.0186 ns, 0.001 pF
     - 349.2 and 291.0 ps
     - 576.6 and 485.2 ps
   * - clk-Q rise and fall, 0.0966 ns, 0.0234 pF
     - 446.5 and 389.3 ps
     - 713.6 and 627.4 ps
   * - clk-Q fall with every other bit at 0, 0.0186 ns, 0.001 pF
     - 245.9 ps
     - 407.5 ps
   * - clk-Q fall with every other bit at 0, 0.0966 ns, 0.0234 pF
     - 342.2 ps
     - 546.8 ps
   * - setup, D rising and falling, fastest slews
     - -304.2 and -188.4 ps
     - -511.4 and -322.1 ps
   * - setup, worst of the table
     - -99.0 ps
     - -228.6 ps
   * - hold, D rising and falling, fastest slews
     - 761.2 and 564.6 ps
     - 1370.7 and 1043.2 ps
   * - hold, worst of the table
     - 840.8 ps
     - 1476.3 ps
   * - CLK high and low width
     - 245.2 and 132.0 ps
     - 408.6 and 232.0 ps
   * - CLK capacitance, rise
     - 4.25 fF
     - 3.87 fF
   * - mean leakage
     - 699 pW
     - 4217 pW

The clk-Q of the bank is that of the generator's P start followed by a latch write, so it is 1.8 to 2.1 times that of CP3L_X1 at 0.0966 ns and 0.0234 pF. The rise tables and the fall tables without a ``when`` are those of all four bits written together, and the second fall tables those of a bit written 0 while the other bits hold 0. In the run of tests/test_bank_bit_delay.py, described below, every rise and every fall with the other bits all at 0 or all at 1 lay within 0.9 % of its table at tt and ss. A fall beside one other bit at 1 took 356.6 ps at tt and 571.4 ps at ss, and beside two 371.3 ps and 596.7 ps. These lie between the two fall tables, and no single table holds them within 5 %. Its setup is negative at every table point, because D that arrives after CLK is still written early in the long pulse, and its hold follows the end of P.

Checks of the method
--------------------

tests/test_characterise.py holds the short tests of the searches, the result reader and the budget, and three checks against hand figures. Adding 20 fF to CLK in the schematic must raise the CLK capacitance by 20 fF within 5 % and leave D alone. Adding 20 fF to clk_n must raise the CLK fall energy by C V\ :sup:`2` within 10 % and leave the rise energy alone, since clk_n rises when CLK falls. The setup search must find the 10 % point of the push-out curve recorded in tests/cases/pushout_ss.csv, 265 ps after CLK, in eight trials with no move. The write check must fail with the ff models on tests/cases/CP3L_X1_short_chain.spice, the schematic with the fault short_pulse_chain applied, whose delay stages switch through single devices. With a q_error given per corner in place of ngspice, the check must stop the build when a single corner fails, whichever corner it is, and when the log of a corner holds no q_error line, a garbled one or two of them.

A hold search of CP3L_X1 whose trials are judged by a boundary in place of ngspice must start at the window end, and find a hold 40 ps inside the window or 40 ps past its end with one move and a hold just inside the last move, each search in at most eight trials. A hold just past the last move must stop the build.

tests/test_characterise.py also holds the deck fixture of each cell kind, the complementary P and PN ramps and the skew of PN in one pulse, the generator's limits and its least and greatest skew with the cases in either order, the inner nodes of a placed subcircuit, and the rule that the latch and the generator are built together. A bank of four bits whose trials are judged by a setup and hold boundary per bit in place of ngspice must find each bit's own boundaries while the bits share their trials, with the bits in either order.

``signoff run`` with only the ``liberty`` and ``arcs`` checks, on a copy of the configuration that reads the Liberty and Verilog of ``python -m characterise build --jobs 6``, passed the liberty check and 182 of the 188 arcs items. The sign-off drives P and PN as exact complements and judges a hold from a cycle with a write. It therefore finds the latch's setup of D falling too long by about the generator's skew, at tt and ss, and the bank's hold of D falling at ss too long for a cycle with a write. In a cycle without a write, with Q and D at 1 through the clock edge, D falling 700 ps after CLK still writes 0 at ss, and Q holds without a glitch past 10 % only from about 860 ps.

tests/test_bank_bit_delay.py holds the bank's clk-Q to the committed Liberty. It runs the extracted bank at tt and ss, with a CLK slew of 0.0966 ns and 0.0234 pF on every Q, through 22 edges. Each bit is written 1 and then 0 while the other bits hold 0, all four are written, each bit is written 0 and then 1 while the other bits hold 1, all four are written again, and one bit falls beside one and then two bits at 1. Each Q edge must lie within 5 % or 2 ps of the table whose ``when`` holds in the state before the edge, of the table without a ``when`` where the other bits all hold 1 or for a rise, and between the two fall tables otherwise. The tests of its parts take the arc of each case, the two fall tables in either order, a value just inside and just past 5 % and the 2 ps floor, and fail on a missing or garbled measurement, a Q off its rail and a bit without an arc that has no ``when``.

tests/test_liberty.py writes the register case of tests/cases/results_cp3l_x1_tt.json together with a latch, a generator and a bank built from it in tests/cell_results.py, and OpenSTA and Yosys must read that library with no warning. OpenSTA must time a path through a bank bit's fall with the second fall table for the earliest arrival and the first for the latest. The tests read back every table that the writers place, and reject a missing, short, garbled or non-finite value, an axis that ends past or short of its limit and a ``when`` that names no pin.

The sign-off re-simulates the delay and slew tables, the constraints, capacitance, energy and leakage in its ``arcs`` check. It never re-simulates the generator, which it judges by its shared fanout bench. tests/test_generator_arcs.py therefore runs the extracted generator in a deck of its own at tt and ss, with a CLK slew of 0.0966 ns and the last load of each net, and holds the start and end of P and PN in the built Liberty to the run within 5 % or 2 ps.

Verilog
-------

Each model is written from the typical Liberty, with its delays at 0.0966 ns and 0.0234 pF and its setup and hold the greatest of the tables.

.. list-table:: Verilog models
   :header-rows: 1

   * - Cell
     - Model
     - ``specify``
   * - CP3L_X1
     - register on the rising CLK, sampling the delayed CLK and D
     - CLK to Q, ``$setuphold`` on the rising CLK with delayed CLK and D
   * - CSP3L_B4_X1
     - four single-bit registers, one module each, on one CLK
     - each bit's own CLK to Q, its fall with the other bits at 0 and ``$setuphold`` in its module, none in the bank
   * - CSP3L_X1
     - latch open while the delayed P is high, PN unused
     - P to Q, D to Q, ``$setuphold`` on the falling P, ``$width`` of P high
   * - CSP3L_PG_X1
     - P and PN pulse at their start and end times after a rising CLK
     - CLK to P and CLK to PN with the start and end as the two edges

The delays of the generator are those of the last load of each net, which holds four latches and the wire load. Icarus Verilog takes a bit-select in a path or a timing check as the whole vector, and would give every bit of the bank the delay and the delayed data of bit 0. A path on the whole Q bus fares no better, because Icarus applies the delay of bit 0 to every bit, so that a bit falling while Q[0] held or rose took the rising delay. Each bit of the bank is therefore a module with its own ``specify`` block, and the bank has none. A bit's module reads the other bits' Q, and its second path, conditioned on all of them at 0, gives the fall of that arc. Where both paths hold, Icarus takes the shorter delay. The sign-off reads the CLK to Q delays of the bank in the bank's own ``specify`` block, so its liberty check misses them, and signoff/pending lists that item.

Icarus Verilog 13 and Verilator run no timing checks and make the delayed signals plain copies of CLK and D, so on this machine a D edge inside the negative setup is not captured in simulation. tests/test_verilog.py keeps that case as an expected miss, and signoff/pending lists it. Its other tests simulate each model with a bench from tests/cases and compare the times of its output edges with the Liberty. tests/cases/bank_fall_bench.v writes bits 0 while Q[0] holds 0, rises and falls, and every Q edge of the committed bank model must come at the delay of the Liberty arc that its state selects, within 1 ps.
