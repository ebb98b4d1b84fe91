CP3L_X1
=======

CP3L_X1 is a positive-edge pulsed latch with its own conditional pulse generator. A rising CLK opens a short window set by a delay chain. During the window only the stack that can change Q conducts. A stack that has started a write holds its node until Q is written, so Q is switched through a push-pull output stage whether or not the window is still open, and a clocked keeper holds Q between writes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - clock, Q takes D on the rising edge
   * - D
     - input
     - data
   * - Q
     - output
     - stored value
   * - VDD, VSS
     - supply
     - rails of the kit's row

Circuit
-------

The schematic cells/CP3L_X1.spice has 44 devices of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` at L = 0.13 um. Every device carries the drain and source areas and perimeters of its diffusion as the generator's column list draws it, with a region shared by two gates split evenly between them. tests/test_layout.py holds each device of the schematic equal to a device of the columns, with its diffusion, and ``python -m layout build`` writes the columns' own netlist to build/columns for reading beside it. LVS then compares the drawn cell with the schematic.

A clock inverter gives clk_n. Two delay stages follow it. The first slows only the rising edge through two stacked PMOS of 0.15 um and gives clk_delay, and the second slows only the falling edge through two stacked NMOS of 0.15 um and gives clk_delay_n. The window is the time in which CLK and clk_delay_n are both high.

Each side of the output has one write stack of four NMOS of 0.5 um in series. CLK is next to the output node, then the condition, then the data and last clk_delay_n at the rail. A hold NMOS of 0.15 um runs from the node between the condition and the data devices to VSS. Its gate is the node's own inverted output, so once the stack has pulled its node low the hold keeps it low while CLK and the condition are high, whatever the data and the window do. The node returns to rest only when qd or qb shows Q written, or when CLK falls.

.. list-table::
   :header-rows: 1

   * - Node
     - Pulled low while the window is open and
     - Held low until
     - Drives
   * - fall_n
     - qd is high (Q is 1) and data_n is high (D is 0)
     - qd falls or CLK falls, through the hold gated by r
     - the r inverter of 1.12 um and 0.3 um, whose output gates the 0.9 um output NMOS
   * - s
     - qb is high (Q is 0) and D is high
     - qb falls or CLK falls, through the hold gated by s_b
     - the 1.12 um output PMOS and the s_b inverter of 0.15 um

The pull-up of each node is the complement of its stack and hold, five PMOS of 0.15 um. One gated by CLK and one by the condition are in parallel from the node to VDD. One gated by the data and one by clk_delay_n are in parallel from the node to a middle node, which a PMOS gated by r or s_b joins to VDD. At rest the node is therefore always pulled up, by CLK low or, with CLK high and the window closed, by clk_delay_n low. A stack node never floats, so leakage cannot start a write while the clock is stopped.

So the stack that could change Q conducts only in a cycle where D differs from Q, and nothing but the clock and the chain switches in a cycle without a write. data_n comes from a data inverter of 0.3 um and 0.15 um. The fall side ends on qd, two inverters after Q, and the rise side on qb, one inverter after Q.

The keeper is an inverter from qb back to Q whose pull-up is in series with a PMOS gated by r and whose pull-down is in series with an NMOS gated by s, so it never fights the output device that is writing.

This is where the cell differs from the published circuit, which has separate conditional pulse gates (a pseudo-NAND and a pseudo-NOR gated by QD) feeding split path gates. Here the condition and the data share one stack per side. The rise pulse of the published circuit needs a fourth stage, and its NOR has three PMOS in series, which in this kit left the extracted cell of an early floorplan at 1.35 times the clk-Q of sg13g2_dfrbp_1.

Window and write
----------------

The window only has to start a write, since the held node finishes it. The chain is therefore the shortest with which every write starts at 1.25 times the limits, a CLK slew of 375 ps and 50 fF on Q, at tt, ss and ff and at the cross corners sf and fs. With one device a stage the schematic still writes at tt and ss but fails at ff, where the fixed 625 ps ramp leaves the fast chain too short a window. Two devices a stage write at every corner.

.. list-table:: q_error of the pulse write at 375 ps and 50 fF, in VDD
   :header-rows: 1

   * - Chain
     - tt
     - ss
     - ff
     - sf
     - fs
   * - one device a stage, schematic
     - 3.7e-06
     - 2.9e-04
     - 1.0
     - 8.6e-07
     - 1.2e-05
   * - two devices a stage, schematic
     - 3.5e-06
     - 2.8e-04
     - 1.7e-07
     - 8.6e-07
     - 1.1e-05
   * - two devices a stage, extracted
     - 2.6e-06
     - 1.3e-04
     - 1.6e-07
     - 8.4e-07
     - 7.4e-06

The tt and ss figures come from ``signoff sim signoff/ppl_sg13g2.toml pulse_write_cp3l_x1 --corner tt --samples 0`` and the same at ss, with ``--schematic`` for the schematic rows. The ff, sf and fs figures of the extracted cell come from the characteriser's write check in ``python -m characterise build``, and those of the schematics from the same check called on the schematic netlist in a scratch script. The one-device rows ran on a copy of the schematic whose node between the two devices of each stage was tied to its rail. That copy is not in the repository.

The hold of a cycle without a write is the window, since D can still start a write until clk_delay_n closes the stacks. benches/window_hold.sp searches it at 1 fF and 96.6 ps slews and gives 0.169 ns at tt and 0.312 ns at ss, both for D rising, in the ``spec`` check of ``signoff run signoff/ppl_sg13g2.toml``. The same bench on the extracted cell before the self-timed write gave 0.526 ns and 0.992 ns.

Layout
------

The cell is 16.32 um by 3.78 um, 34 sites, and 61.69 um\ :sup:`2` against 52.62 um\ :sup:`2` of sg13g2_dfrbp_1. From left to right it holds the qb inverter with the output stage and the keeper, the s_b inverter, the rise stack, the data inverter, the qd inverter, the fall stack, the r inverter, the clock inverter and the two delay stages. Each stack sits in one column group with its hold and its five pull-ups above it. The node between the condition and the data device appears twice in the NMOS row, because the hold joins it to VSS beside the stack, and a Metal2 jumper over the NMOS row joins the two.

Six Metal1 tracks cross the channel at a pitch of 0.34 um, each 0.18 um from its neighbours and from the contacts of the rows. No via sits on a track. A drain reaches a track through Metal1 from one row and through a vertical Metal2 strap from the other, and Metal2 over the PMOS row joins the parallel pull-ups of each stack. Gate contacts move along their track until they clear the Metal1 beside their column. The D pin sits in a break of the PMOS row that is widened for it, the CLK pin on a track beside the clock inverter and the Q pin at the left edge, each at least 0.33 um by 0.33 um.

Designs tried
-------------

The ratios are those of CP3L_X1 over sg13g2_dfrbp_1 at tt on extracted netlists, from benches/versus_dfrbp.sp with an ideal CLK ramp of 96.6 ps and 23.4 fF on Q. Energies are per cycle at the data activity given. The holds are those of benches/window_hold.sp.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 8 8 8 8 8 20

   * - Design
     - clk-Q
     - D-Q
     - Energy, activity 0
     - Energy, activity 0.5
     - Energy, activity 1
     - Hold, tt
     - Hold, ss
     - Run
   * - 1. Window over the whole write, chain of five devices a stage
     - 0.900
     - 0.737
     - 0.957
     - 0.941
     - 0.936
     - 0.526 ns
     - 0.992 ns
     - ``signoff run signoff/ppl_sg13g2.toml`` on commit 21d9b4b, and ``signoff sim signoff/ppl_sg13g2.toml window_hold_cp3l_x1 --samples 0`` on its extracted cell
   * - 2. Self-timed write, chain of two devices a stage, r inverter PMOS of 0.8 um
     - 1.056
     - 0.841
     - 1.041
     - 1.045
     - 1.045
     - 0.169 ns
     - 0.312 ns
     - ``signoff sim signoff/ppl_sg13g2.toml versus_dfrbp_cp3l_x1 --corner tt --samples 0`` with a period of 2 ns, and the same for window_hold_cp3l_x1
   * - 3. As 2, r inverter PMOS of 1.12 um (kept)
     - 0.997
     - 0.804
     - 1.040
     - 1.047
     - 1.049
     - 0.169 ns
     - 0.312 ns
     - ``signoff run signoff/ppl_sg13g2.toml``, with a period of 2.5 ns

Design 2 met both hold rows but missed the clk-Q and energy rows. Its falling Q was late and the energy without a write too high, and the extracted netlist showed why. The r wire runs 10.6 um from the r inverter at the right to the output NMOS at the left, on the track between CLK and clk_delay_n, and 3.3 fF of its 6.3 fF is coupling to those two clock nets. A clock net pays for that coupling in every cycle, and r pays for it in every falling write. The table below comes from the bench's own deck at tt, rerun on copies of the extracted netlist of design 2 with the capacitors named scaled. These runs are scratch runs that are not in the repository.

.. list-table::
   :header-rows: 1

   * - Capacitors changed
     - clk-Q
     - Energy, activity 0
     - Energy, activity 0.5
     - Energy, activity 1
   * - none
     - 1.056
     - 1.041
     - 1.045
     - 1.045
   * - r to CLK and r to clk_delay_n removed
     - 0.954
     - 0.866
     - 0.923
     - 0.942
   * - every capacitor of r at 0.3 times
     - 0.921
     - 0.913
     - 0.928
     - 0.931
   * - every capacitor of CLK at 0.4 times
     - 1.013
     - 0.873
     - 0.947
     - 0.971
   * - every capacitor of r at 0.3 times and of s at 1.5 times
     - 1.044
     - 0.915
     - 0.948
     - 0.958

A wider r inverter, design 3, takes the falling clk-Q under the row at tt but not at ss, and leaves the energy where it was. The r wire has to leave the clock tracks. A search of the track assignments of this floorplan, in a scratch script, found none. Between the two stacks the channel carries r, CLK, clk_delay_n, qb, qd and data_n, and the outer two tracks can take only the short pulls of the rows. s is the node that the rise stack itself pulls, so it cannot take the long wire in place of r. Moving the output stage to the fall side would lengthen s by half, which on the same copies put the rising clk-Q at 1.044 (last row). A floorplan with the output stage between the two stacks keeps r and s short, but puts the stacks' clk_delay_n gates at the two ends of the cell. A copy scaled for it, with the wider r inverter of design 3 and CLK at 0.6, clk_delay_n at 1.5, r at 0.3 and data_n at 4 times, gave 0.928 for clk-Q and 1.040 for the energy without a write. The energy and ss clk-Q rows are therefore pending. The next floorplan to try splits the output stage, with the output PMOS and the keeper's pull-down beside the rise stack and the output NMOS and the keeper's pull-up beside the r inverter, which costs a Q wire across the cell.

Results
-------

``signoff run signoff/ppl_sg13g2.toml`` gives these ratios on the extracted netlists.

.. list-table:: CP3L_X1 over sg13g2_dfrbp_1
   :header-rows: 1

   * - Row
     - tt
     - ss
   * - D-Q
     - 0.804
     - 0.799
   * - energy, activity 0
     - 1.040
     - 1.049
   * - energy, activity 0.5
     - 1.047
     - 1.051
   * - energy, activity 1
     - 1.049
     - 1.050
   * - clk-Q
     - 0.997
     - 1.020

The D-Q row is met at both corners, and the clk-Q row at tt. The energy rows and the clk-Q row at ss miss, for the r wire described above, and stand in signoff/pending with these figures.

doc/characterisation.rst gives the characterised delays and constraints. The worst hold of the table is 250 ps at tt and 423 ps at ss, against 604 ps and 1091 ps before the self-timed write.
