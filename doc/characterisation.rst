Characterisation
================

The characteriser in characterise/ turns the netlist that ``signoff extract`` writes for each cell into Liberty at tt and ss and into the Verilog models. It simulates nothing but that extracted netlist, with the same model sections, supply, temperature and ngspice start-up file as the sign-off, so that the sign-off's own simulations of the tables agree with them.

``make characterise`` extracts the cells and runs ``python -m characterise build``. The Liberty files go to build/lib/tt/ppl_sg13g2_typ_1p20V_25C.lib and build/lib/ss/ppl_sg13g2_slow_1p08V_125C.lib, and the models to build/verilog. ``make views`` copies them into lib/ and verilog/, where the ``rebuilt`` check of the sign-off holds them equal to a fresh build.

Runs
----

The work of a cell at a corner is split into groups. Each group writes plain ngspice decks into build/characterise/CELL/CORNER/GROUP and runs them in batch mode with one thread and seed 1. A deck lists its trials one after another in its ``.control`` section, so the models are loaded once per deck, and a pool runs one deck per core. Each trial prints its measurements as ``result TRIAL NAME VALUE`` lines. A missing, repeated or unreadable line, an ngspice error, a failed measurement, a run that does not converge or a deck that runs past 30 minutes stops the build with the name of the deck. The only measurement allowed to be absent is the Q crossing of a trial whose Q did not reach the new value, which is the result "not captured".

Inputs are straight ramps whose 20 % to 80 % time is the slew. A trial has one clock edge that sets the state and one or two measured edges, at fixed times.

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

Groups
------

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
   * - ff write
     - 1
     - the pulse write with the ff models, outside the count

The CLK slew axis is 0.0186, 0.0575, 0.0966, 0.135, 0.174, 0.237 and 0.30 ns and ends at the specification's CLK max_transition. The load axis is 0.001, 0.004, 0.0085, 0.0145, 0.0234, 0.031 and 0.04 pF and ends at the X1 max_capacitance of Q. The constraint tables use the first and last slew for both CLK and D.

Delay and energy
~~~~~~~~~~~~~~~~

A delay trial writes 0 with edge A, 1 with edge B and 0 with edge C, and measures clk-Q from CLK at 50 % to Q at 50 % and the 20 % to 80 % transition of each write. The internal energy of an edge is the charge that VDD delivers from the start of the clock ramp to the start of the falling clock, times VDD, less the mean leakage over that time. The rising edge also gives up the C V\ :sup:`2` that charges the load.

The power trials toggle CLK with D equal to Q and toggle D with CLK low, each in both states of Q, and give the Liberty's input energy per state. The capacitance of an input is the charge that its source delivers over the ramp and 100 ps after it, over VDD, taken at the first slew as the mean of both states of Q.

Leakage
~~~~~~~

The stacked nodes of the delay chain charge through leakage alone and take far longer than any transient to settle. A transient therefore walks the cell through every state of CLK, D and Q and reads every inner node at the end of each. One operating point then holds a copy of the cell per state, each with its nodes set to those values, and the current of its own VDD source is the leakage of that state.

Constraints
~~~~~~~~~~~

Setup is the latest D arrival at which Q still reaches its 50 % point no later than 1.1 times the settled clk-Q of that clock slew at the lightest load, so that a timing tool that launches Q at the settled clk-Q is never early. Hold is the earliest time after CLK from which a change of D no longer changes Q, judged by the value of Q after the window has closed at the lightest load. In a cycle without a write Q must also stay within 10 % of its rail throughout. A hold is searched in a cycle without a write and then tried once in a cycle with a write at that value. Where the write fails there, it is searched from that value upward, and the Liberty takes the larger.

Each search bisects a 64 ps bracket in six steps to 1 ps and reports the passing end. Both ends are simulated first and must disagree. While they agree the bracket moves by its width toward the boundary, at most four times, and then the build stops and names the deck. Each move takes the place of one bisection step, so a search never takes more than eight trials, and a search that moved once ends within 2 ps.

The brackets start from reference trials in the same group. Setup starts at 1.1 times the settled clk-Q less the D-Q of D arriving at that time. Hold starts at the end of the window, where clk_delay_n falls through half the supply in a cycle without a write, less the same D-Q. The first grid point pays for any bracket moves, and the other three start where it ended, shifted by its error.

Pulse width
~~~~~~~~~~~

The CLK high width is searched with D arriving at the setup time of the first grid point, for a write of 1 and a write of 0 in one trial, because late data needs the longest window. The CLK low width is searched between a write of 0 and a write of 1 on the following edge, from the time that the chain takes to return to rest after CLK falls. A width under the ramp of the clock edge is meaningless, so the ramp is the floor of both searches.

ff write check
~~~~~~~~~~~~~~

The ff corner is not part of the sign-off yet. Until it is, the build runs benches/pulse_write.sp with the ff models at 1.32 V and -40 C on the extracted netlist, at 375 ps and 50 fF, and stops when q_error exceeds 0.1.

Budget
------

The characteriser prints the trials and CPU seconds of every cell and corner, and stops the build when a count passes its budget.

.. list-table:: Trial budget per corner
   :header-rows: 1

   * - Cell group
     - Budget
   * - self-pulsed cell
     - 277
   * - CSP3L latch
     - 254
   * - generator
     - 59

.. list-table:: Measured cost of CP3L_X1
   :header-rows: 1

   * - Run
     - Corner
     - Trials
     - CPU
     - Wall
   * - ``python -m characterise build --jobs 7``, on 8 cores
     - tt
     - 262
     - 364 s
     - 132 s for both corners
   * - same run
     - ss
     - 270
     - 407 s
     -

A trial costs about 1.4 s of CPU, more than the 0.4 s that the budget table assumed, because the window of CP3L_X1 is long and every trial runs to the end of it. CI times the whole stage on its 2 cores.

Results
-------

.. list-table:: CP3L_X1, from ``python -m characterise build --jobs 7``
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - clk-Q rise and fall, 0.0186 ns, 0.001 pF
     - 107.7 and 142.9 ps
     - 177.8 and 236.2 ps
   * - clk-Q rise and fall, 0.0966 ns, 0.0234 pF
     - 211.1 and 222.3 ps
     - 326.1 and 351.0 ps
   * - setup, D rising and falling, fastest slews
     - 5.8 and 66.4 ps
     - 8.2 and 107.4 ps
   * - setup, worst of the table
     - 168.1 ps
     - 230.7 ps
   * - hold, D rising and falling, fastest slews
     - 523.8 and 429.1 ps
     - 989.3 and 841.5 ps
   * - hold, worst of the table
     - 604.4 ps
     - 1091.1 ps
   * - CLK high and low width
     - 114.9 and 131.2 ps
     - 188.2 and 238.2 ps
   * - CLK and D capacitance, rise
     - 4.52 and 4.75 fF
     - 4.50 and 4.69 fF
   * - mean leakage
     - 187 pW
     - 1052 pW

The setup is positive at the fastest slews, because the 10 % push-out of clk-Q is reached by data that arrives before CLK. The fall stack takes D through the data inverter, one stage later than the rise stack, and its setup is the longer. The hold of CP3L_X1 is long because its window is long. A change of D must wait until clk_delay_n has closed both stacks, 0.73 ns after CLK at tt and 1.31 ns at ss with the slowest clock.

Checks of the method
--------------------

tests/test_characterise.py holds the short tests of the searches, the result reader and the budget, and three checks against hand figures. Adding 20 fF to CLK in the schematic must raise the CLK capacitance by 20 fF within 5 % and leave D alone. Adding 20 fF to clk_n must raise the CLK fall energy by C V\ :sup:`2` within 10 % and leave the rise energy alone, since clk_n rises when CLK falls. The setup search must find the 10 % point of the push-out curve recorded in tests/cases/pushout_ss.csv, 265 ps after CLK, in eight trials with no move. The ff write check must fail on tests/cases/CP3L_X1_short_chain.spice, the schematic with the fault short_pulse_chain applied, whose delay stages switch through single devices.

The sign-off re-simulates the delay and slew tables, the constraints, capacitance, energy and leakage in its ``arcs`` check.

Verilog
-------

verilog/CP3L_X1.v is written from the typical Liberty. Its clock-to-Q delays are the table entries at 0.0966 ns and 0.0234 pF, and its ``$setuphold`` takes the greatest setup and hold of the tables with delayed CLK and D, which the register samples. Icarus Verilog 13 and Verilator run no timing checks and make the delayed signals plain copies of CLK and D, so on this machine a D edge inside the negative setup is not captured in simulation. tests/test_verilog.py keeps that case as an expected miss, and signoff/pending lists it.
