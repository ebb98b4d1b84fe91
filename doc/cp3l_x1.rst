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
   * - two devices a stage, extracted, design 5 below
     - 2.2e-06
     - 1.5e-04
     - 1.6e-07
     - 8.4e-07
     - 7.4e-06

The tt and ss figures of the extracted cell come from the ``spec`` check of ``signoff run signoff/ppl_sg13g2.toml``, and those of the schematics from ``signoff sim signoff/ppl_sg13g2.toml pulse_write_cp3l_x1 --schematic --corner tt --samples 0`` and the same at ss. The ff, sf and fs figures of the extracted cell come from the characteriser's write check in ``python -m characterise build``, and those of the schematics from the same check called on the schematic netlist in a scratch script. The one-device rows ran on a copy of the schematic whose node between the two devices of each stage was tied to its rail. That copy is not in the repository.

The hold of a cycle without a write is the window, since D can still start a write until clk_delay_n closes the stacks. benches/window_hold.sp searches it at 1 fF and 96.6 ps slews and gives 0.159 ns at tt and 0.298 ns at ss, both for D rising, in the ``spec`` check of ``signoff run signoff/ppl_sg13g2.toml``. The same bench on the extracted cell before the self-timed write gave 0.526 ns and 0.992 ns.

Layout
------

The cell is 16.32 um by 3.78 um, 34 sites, and 61.69 um\ :sup:`2` against 52.62 um\ :sup:`2` of sg13g2_dfrbp_1. From left to right it holds the qb inverter with the output stage and the keeper, the s_b inverter, the rise stack, the data inverter, the qd inverter, the fall stack, the r inverter, the clock inverter and the two delay stages. Each stack sits in one column group with its hold and its five pull-ups above it. The node between the condition and the data device appears twice in the NMOS row, because the hold joins it to VSS beside the stack, and a Metal2 jumper over the NMOS row joins the two.

Six Metal1 tracks cross the channel at a pitch of 0.34 um, each 0.18 um from its neighbours and from the contacts of the rows. A drain reaches a track through Metal1 from one row and through a vertical Metal2 strap from the other, and Metal2 over the PMOS row joins the parallel pull-ups of each stack. Gate contacts move along their track until they clear the Metal1 beside their column. The D pin sits in a break of the PMOS row that is widened for it, the CLK pin on a track beside the clock inverter and the Q pin at the left edge, each at least 0.33 um by 0.33 um.

The tracks are assigned so that the clock nets have as few neighbours as possible, because Metal1 coupling is most of their wiring capacitance. r, which has to cross the cell from the r inverter to the output NMOS, leaves the channel altogether. It runs on a Metal2 line 0.2 um wide along the bottom edge of the cell, over the VSS rail, and comes up to the gate track of the output NMOS through the one via that sits on a track, at a place where the track above it is empty. The NMOS drain vias are centred 0.66 um above the cell edge, 10 nm above their contacts, so that they keep the Metal2 spacing to that line. The line is 0.105 um from the cell edge, so a copy of the cell flipped below keeps the same spacing. data_n takes the top track, and CLK steps down one track past the clk_delay_n contact of the fall stack, so that the two clock nets do not run side by side.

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
   * - 3. As 2, r inverter PMOS of 1.12 um
     - 0.997
     - 0.804
     - 1.040
     - 1.047
     - 1.049
     - 0.169 ns
     - 0.312 ns
     - ``signoff run signoff/ppl_sg13g2.toml``, with a period of 2.5 ns
   * - 4. As 3, output NMOS of 0.9 um
     - 0.953
     - 0.778
     - 1.040
     - 1.049
     - 1.052
     - 0.169 ns
     - 0.312 ns
     - ``signoff run signoff/ppl_sg13g2.toml``
   * - 5. As 4, r on Metal2 under the NMOS row, clock tracks cleared (kept)
     - 0.950
     - 0.774
     - 0.914
     - 0.976
     - 0.997
     - 0.159 ns
     - 0.298 ns
     - ``signoff run signoff/ppl_sg13g2.toml``

Design 2 met both hold rows but missed the clk-Q and energy rows. Its falling Q was late, because the r wire is long and heavily loaded. A wider r inverter (design 3) and then a wider output NMOS (design 4) took the clk-Q row under 1 at both corners, at 0.953 at tt and 0.972 at ss, and left the energy where it was.

The energy without a write is almost all clock. CLK, clk_n, clk_delay and clk_delay_n switch in every cycle, and their wiring is mostly Metal1 coupling to the tracks beside them. Magic extracts the sidewall capacitance of two Metal1 wires as 28.735 aF/um of length divided by the spacing less 0.057 um, which is 234 aF/um at the minimum spacing of 0.18 um and 176 aF/um at 0.22 um, while a track with no neighbour adds little. The r wire runs 8.9 um on the track between CLK and clk_delay_n, from the r inverter at the right to the output NMOS at the left, and 3.3 fF of its 6.3 fF is coupling to those two clock nets. The clock nets pay for that coupling in every cycle and r pays for it in every falling write. The table below comes from the bench's own deck, rerun on copies of the extracted netlist of design 3 with the output NMOS set to 0.9 um, which give the figures of design 4 to the third decimal, and with the capacitors or widths named changed. These are scratch runs that are not in the repository.

.. list-table:: Ratios at tt, then ss, on changed copies of the extracted netlist
   :header-rows: 1

   * - Change
     - Energy, activity 0
     - Energy, activity 0.5
     - Energy, activity 1
     - clk-Q
   * - none
     - 1.040, 1.049
     - 1.049, 1.053
     - 1.052, 1.053
     - 0.953, 0.972
   * - r to clk_delay_n removed
     - 0.953, 0.962
     - 0.984, 0.988
     - 0.994, 0.995
     - 0.928, 0.958
   * - r to CLK removed
     - 0.956, 0.960
     - 0.995, 0.997
     - 1.009, 1.008
     - 0.927, 0.957
   * - every capacitor of clk_delay_n at 0.6 times
     - 0.890, 0.897
     - 0.961, 0.963
     - 0.985, 0.985
     - 0.938, 0.956
   * - every coupling between signal nets at 0.87 times
     - 0.968, 0.975
     - 0.994, 0.997
     - 1.003, 1.003
     - 0.920, 0.936
   * - every coupling between signal nets at 0.8 times
     - 0.929, 0.935
     - 0.964, 0.967
     - 0.976, 0.976
     - 0.902, 0.918
   * - clk_delay_n NMOS of the stacks at 0.35 um, on design 3
     - 1.021, 1.031
     - 1.038, 1.042
     - 1.044, 1.044
     - 1.033, 1.065
   * - qd pull-up of fall_n at 0.4 um
     - 1.040, 1.049
     - 1.051, 1.055
     - 1.055, 1.055
     - 0.960, 0.980

Narrower clocked devices in the stacks save less energy than they cost in clk-Q, and a faster release of fall_n, which would shorten the overlap current of the r inverter, changes nothing. A sharper internal clock, two inverters of 0.3 and 0.5 um and of 0.6 and 1.0 um between CLK and the CLK gates of the stacks, added to the same copy, raised the ratios to 1.445 for the energy without a write and 1.218 for clk-Q at tt, so it was not drawn. The energy rows needed the r wire off the clock tracks.

In design 5 r leaves the channel and runs on Metal2 along the bottom of the cell, data_n moves to the top track, and CLK steps down one track past the clk_delay_n contact of the fall stack. In its extracted netlist the coupling of r to clk_delay_n and to CLK is 0.57 fF and 0.06 fF, and the wiring of clk_delay_n and CLK is 4.72 fF and 2.93 fF, against 5.69 fF and 4.42 fF before. Moving r alone gave 0.947 and 0.953 for the energy without a write, 0.994 and 0.997 at activity 0.5 and 1.010 at activity 1 at tt and ss, so the activity 1 row also needed the two track moves. Pulling the Metal2 straps of clk_n and clk_delay_n apart cut their coupling from 0.80 fF to 0.62 fF but made every ratio 0.5 to 1.4 % worse, from the longer Metal2, and was not kept. These three variants were measured with the bench's deck on their extracted netlists in scratch runs.

Results
-------

``signoff run signoff/ppl_sg13g2.toml`` gives these ratios on the extracted netlists.

.. list-table:: CP3L_X1 over sg13g2_dfrbp_1
   :header-rows: 1

   * - Row
     - tt
     - ss
   * - D-Q
     - 0.774
     - 0.773
   * - energy, activity 0
     - 0.914
     - 0.918
   * - energy, activity 0.5
     - 0.976
     - 0.978
   * - energy, activity 1
     - 0.997
     - 0.996
   * - clk-Q
     - 0.950
     - 0.971

Every row is met at both corners. The energy at activity 1 has the least margin.

doc/characterisation.rst gives the characterised delays and constraints. The worst hold of the table is 241 ps at tt and 408 ps at ss, against 604 ps and 1091 ps before the self-timed write.
