CP3L_X1
=======

CP3L_X1 is a positive-edge pulsed latch with its own conditional pulse generator. A rising CLK opens a window whose length is set by a delay chain. During the window only the path that can change Q is pulsed, so Q is written through a push-pull output stage and a clocked keeper holds it between writes.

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

The schematic is cells/CP3L_X1.spice, 44 devices of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` at L = 0.13 um.

A clock inverter gives clk_n. Two delay stages follow it. The first slows only the rising edge through five stacked PMOS of 0.15 um and gives clk_delay, and the second slows only the falling edge through five stacked NMOS of 0.15 um and gives clk_delay_n. Stacked narrow devices were chosen over a longer inverter chain because they give the same delay with less switched capacitance.

The fall pulse fall_n is a NAND of CLK, clk_delay_n and qd, with CLK on the device next to the output. The rise pulse rise is a NOR of clk_n, clk_delay and qd, with clk_n next to the output. Both are complete static gates, so a change of qd ends the active pulse at once. This is where the cell differs from the pseudo gates of the published circuit, which leave the pulse node floating when qd changes.

The fall path gives r as the NOR of D and fall_n, and the rise path gives s as the NAND of D and rise. Both are complete gates, so neither node floats while its pulse is active and D moves. The output stage drives Q from an NMOS of 0.74 um gated by r and a PMOS of 1.12 um gated by s. The keeper is an inverter from qb back to Q whose pull-up is in series with a PMOS gated by r and whose pull-down is in series with an NMOS gated by s, so it never fights the output device that is writing. qb and qd come from two inverters on Q.

Window and write
----------------

The window must cover the write of the bench load at ss. The chain was sized on the schematic for the write of 50 fF at a CLK slew of 375 ps at ss. The schematic still writes 80 fF there and fails at 90 fF, from ``signoff sim signoff/ppl_sg13g2.toml pulse_write_cp3l_x1 --schematic --corner ss --samples 0 --at cload=70f,80f,90f``. The extracted cell writes 110 fF, as the design review gives under finding F8. While the window is open the latch is transparent, so the hold time of a cycle without a write is the window itself.

Layout
------

The cell is 14.88 um by 3.78 um, 31 sites, and 56.25 um\ :sup:`2` against 52.62 um\ :sup:`2` of sg13g2_dfrbp_1. From left to right it holds the fall path NOR, the fall pulse NAND with the clock inverter, the delay chain, the rise pulse NOR, the rise path NAND, the output stage with the keeper and the qb inverter, and the qd inverter. The generator in layout/cells/cp3l.py lists every column and route.

The PMOS and NMOS stacks of the delay chain share their columns. Their gates are joined by two poly bars, one under the PMOS row and one over the NMOS row. The drains of each inner node are joined by a vertical Metal2 strap, and five Metal1 tracks in the channel carry the connections between the groups. CLK and Q have their pins over NMOS stacks and D over a PMOS stack, so that no pin takes channel tracks. Each pin is at least 0.33 um by 0.33 um.

Open points
-----------

The cell beats sg13g2_dfrbp_1 in D-Q at tt and ss and is level in energy at data activity 1. On the extracted netlist it loses in clk-Q and in energy at activity 0 at tt. The causes are the wiring of the clock nets and the long r net, and signoff/pending gives the figures.
