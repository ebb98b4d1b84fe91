CP3L_X1
=======

CP3L_X1 is a positive-edge pulsed latch with its own conditional pulse generator. A rising CLK opens a window whose length is set by a delay chain. During the window only the stack that can change Q conducts, so Q is written through a push-pull output stage and a clocked keeper holds it between writes.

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

The schematic cells/CP3L_X1.spice has 44 devices of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` at L = 0.13 um. Every device carries the drain and source areas and perimeters of its diffusion as the generator's column list draws it, with a region shared by two gates split evenly between them, as Magic splits it. tests/test_layout.py holds each device of the schematic equal to a device of the columns, with its diffusion, and ``python -m layout build`` writes the columns' own netlist to build/columns for reading beside it. LVS then compares the drawn cell with the schematic.

A clock inverter gives clk_n. Two delay stages follow it. The first slows only the rising edge through five stacked PMOS of 0.15 um and gives clk_delay, and the second slows only the falling edge through five stacked NMOS of 0.15 um and gives clk_delay_n. The window is the time in which CLK and clk_delay_n are both high.

Each side of the output has one write stack of four NMOS of 0.5 um in series, with CLK next to the output node. The fall stack continues with clk_delay_n, qd and data_n, and the rise stack with D, clk_delay_n and qb, an order that keeps the rise stack's wiring short. Four PMOS of 0.15 um in parallel pull each node back high, so the node never floats.

.. list-table::
   :header-rows: 1

   * - Node
     - Pulled low while the window is open and
     - Drives
   * - fall_n
     - qd is high (Q is 1) and data_n is high (D is 0)
     - the r inverter of 0.8 um and 0.3 um, whose output gates the 0.74 um output NMOS
   * - s
     - qb is high (Q is 0) and D is high
     - the 1.12 um output PMOS

So the stack that could change Q conducts only in a cycle where D differs from Q, and nothing but the clock and the chain switches in a cycle without a write. Once Q has switched, qd or qb turns its stack off and the write ends. The fall side ends on qd, two inverters after Q, and the rise side on qb, one inverter after Q. data_n comes from a data inverter of 0.3 um and 0.15 um.

The keeper is an inverter from qb back to Q whose pull-up is in series with a PMOS gated by r and whose pull-down is in series with an NMOS gated by s, so it never fights the output device that is writing.

This is where the cell differs from the published circuit, which has separate conditional pulse gates (a pseudo-NAND and a pseudo-NOR gated by QD) feeding split path gates. Here the condition and the data share one stack per side. The rise pulse of the published circuit needs a fourth stage, and its NOR has three PMOS in series, which in this kit left the extracted cell of the first floorplan at 1.35 times the clk-Q of sg13g2_dfrbp_1.

Window and write
----------------

The window must cover the write of the bench load at ss. The chain is the one sized for the earlier circuit, and the stacks write faster, so the window now has margin. The extracted cell writes 150 fF at ss with a CLK slew of 375 ps (``q_error`` 0.039 VDD), from ``signoff sim signoff/ppl_sg13g2.toml pulse_write_cp3l_x1 --corner ss --samples 0 --at cload=50f,70f,90f,110f,150f``. The schematic of an earlier sizing with stacks of 0.8 um wrote 130 fF and failed at 150 fF, in the same command with ``--schematic`` at 50 to 150 fF. On that schematic, taking the rise side's condition from a fourth inverter after qd in place of qb left Q 0.14 VDD from its rail at 150 fF, against 0.98 VDD with qb, and both wrote 130 fF. qb was kept for its two devices fewer. While the window is open the latch is transparent, so the hold time of a cycle without a write is the window itself.

Layout
------

The cell is 14.88 um by 3.78 um, 31 sites, and 56.25 um\ :sup:`2` against 52.62 um\ :sup:`2` of sg13g2_dfrbp_1. From left to right it holds the delay chain, the clock and data inverters, the fall stack, the rise stack, the r inverter, the output stage with the keeper and the qb inverter, and the qd inverter. The two stacks meet at their output ends in the middle, so fall_n and s leave the block side by side, and CLK and clk_delay_n each reach both stacks from the left.

Five Metal1 tracks cross the channel. The lowest passes over the write stacks but cannot take their gate contacts. CLK runs on the fourth track, 0.45 um from the tracks on either side against the 0.37 um pitch of the others, because its coupling to D and clk_delay_n had been the largest share of the energy without a write. Vias on diffusion contacts sit 15 nm towards the rail, so that a track with its own vias clears them. The D and CLK pins sit over the PMOS stack of the chain, which has no contacts to clear, and each pin is at least 0.33 um by 0.33 um.

Changes tried
-------------

The ratios are those of CP3L_X1 over sg13g2_dfrbp_1 on extracted netlists at tt, with an ideal CLK ramp of 96.6 ps and 23.4 fF on Q. Energies are per cycle at the data activity given. The first and the last row come from the bench; the rows between come from a scratch deck with the same drivers, supplies and waveforms as benches/versus_dfrbp.sp but without its D-Q search, which gave the same figures as the bench for the first design to 0.1 ps and 0.01 fJ. That deck is not in the repository, and D-Q was not measured for those rows.

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 9 9 26

   * - Design
     - clk-Q
     - D-Q
     - Energy, activity 0
     - Energy, activity 0.5
     - Energy, activity 1
     - Run
   * - 1. Pulse gates and split paths, output at the right end, r across the cell
     - 1.352
     - 0.734
     - 1.118
     - 1.024
     - 0.990
     - ``signoff sim signoff/ppl_sg13g2.toml versus_dfrbp_cp3l_x1 --corner tt`` on commit 1547993
   * - 2. Write stacks of 0.6 um, tracks at 0.37 um pitch
     - 0.842
     - not measured
     - 1.027
     - not measured
     - 0.980
     - scratch deck
   * - 3. As 2, stacks of 0.5 um and the pins moved right
     - 0.899
     - not measured
     - 1.002
     - not measured
     - 0.955
     - scratch deck
   * - 4. As 3, CLK on a track 0.45 um from its neighbours (kept)
     - 0.900
     - 0.737
     - 0.957
     - 0.941
     - 0.936
     - ``signoff run signoff/ppl_sg13g2.toml``

On the schematic the first design had a clk-Q of 261 ps rising. Its extracted netlist with every wiring capacitor taken out gave 220 ps and 13 fJ a cycle without a write, against 347 ps and 29 fJ with them, in the scratch deck. The wiring of the clock nets and of r, not the devices, was the loss, and that led to the new floorplan. On schematics with 1 fF added to every net, one write stack in place of the rise pulse gate and rise path cut the rise clk-Q at tt from 323 ps to 182 ps, and the same change on the fall side cut the fall clk-Q from 253 ps to 189 ps. Those runs chose the circuit.

Results
-------

The ``spec`` check of ``signoff run signoff/ppl_sg13g2.toml`` gives these ratios on the extracted netlists. Every row is at most 1.

.. list-table:: CP3L_X1 over sg13g2_dfrbp_1
   :header-rows: 1

   * - Row
     - tt
     - ss
   * - D-Q
     - 0.737
     - 0.725
   * - energy, activity 0
     - 0.957
     - 0.795
   * - energy, activity 0.5
     - 0.941
     - 0.853
   * - energy, activity 1
     - 0.936
     - 0.872
   * - clk-Q
     - 0.900
     - 0.921

doc/characterisation.rst gives the characterised delays and constraints. The setup is now positive at the fastest slews, 6 ps for a rising D and 66 ps for a falling D at tt, against -201 and -26 ps for the first design, and the fall side, which takes D through the data inverter, has the longer setup. The worst hold of the table is shorter, 604 ps at tt against 799 ps for the first design, and 1091 ps at ss against 1469 ps.
