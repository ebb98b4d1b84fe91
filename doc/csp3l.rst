CSP3L cells
===========

The shareable class splits the pulsed latch in two. CSP3L_PG_X1 turns each rising CLK into a pulse on two nets, P high and PN low, and CSP3L_X1 is a latch that takes D while that pulse lasts. One generator serves up to four latches, so the delay chain and the clock inverter are paid once for the group. CSP3L_B4_X1 is one generator with four latches in one cell, for synthesis and for hand placement alike.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Direction
     - Function
   * - CSP3L_PG_X1
     - CLK
     - input
     - clock, each rising edge makes one pulse
   * - CSP3L_PG_X1
     - P, PN
     - output
     - the pulse, P high and PN low for the window
   * - CSP3L_X1
     - P, PN
     - input
     - the pulse of a generator, PN always the complement of P
   * - CSP3L_X1
     - D
     - input
     - data, taken while P is high
   * - CSP3L_X1
     - Q
     - output
     - stored value
   * - CSP3L_B4_X1
     - CLK
     - input
     - clock, every Q takes its D on the rising edge
   * - CSP3L_B4_X1
     - D[3:0], Q[3:0]
     - input, output
     - data and stored value of each bit

All cells have VDD and VSS on the kit's rails.

Generator
---------

cells/CSP3L_PG_X1.spice has a clock inverter and a delay chain of two stages, each of four stacked 0.15 um devices, which slow the rising and then the falling edge. PN is a NAND of CLK and clk_delay_n, so it falls with CLK and rises when the delayed, inverted clock falls. P is an inverter on PN. Every device of the NAND is drawn as two fingers of 0.5 um, so each input has 1.0 um of NMOS in the stack and 1.0 um of PMOS, and the P inverter has 1.0 um of PMOS and 0.5 um of NMOS.

The architecture makes P with a NOR of clk_n and clk_delay. That NOR ends its pulse one chain stage before the NAND, because clk_delay leads clk_delay_n by the whole second stage. In a schematic run of a bank of four with stages of five devices and 10 fF on each net at tt, outside the repository, P was 0.67 ns wide against 0.94 ns for PN. Taking P from PN ends both pulses at the same chain node, and P then lags PN by the delay of its inverter at both edges.

The chain has four devices a stage where CP3L_X1 has five, because the generator's own wiring on the chain nodes already lengthens the pulse. With five, the extracted bank gave a P pulse of 1.49 ns at ss with a 375 ps CLK slew. With three, the schematic at tt made a PN pulse of about 180 ps and the pulse writes of the bank and the shared fanout bench failed there, although the extracted netlist passed them.

Latch
-----

cells/CSP3L_X1.spice has a push-pull output stage and a keeper built as in CP3L_X1, with a 0.74 um output NMOS gated by r and the 1.12 um output PMOS gated by s. Two transmission gates of 0.5 um devices take the pulse into the latch under the condition on Q.

.. list-table::
   :header-rows: 1

   * - Node
     - Follows
     - While
     - Held otherwise at
     - Drives
   * - fall_in_n
     - PN
     - qd is high (Q is 1)
     - VDD, by a 0.15 um PMOS gated by qd
     - r, a NOR with D
   * - rise_in
     - P
     - qd is low (Q is 0)
     - VSS, by a 0.15 um NMOS gated by qd
     - s, a NAND with D

So r rises only while the pulse is on, Q is 1 and D is 0, and s falls only while the pulse is on, Q is 0 and D is 1. Once Q has switched, qd turns the open gate off and its keeper returns the node to rest, which ends the write. The other gate opens at the same moment, but its side needs D to have changed again, so a latch writes once a pulse unless D moves inside the window. A chain of three inverters on Q gives qb for the keeper, qd for the gates, and qd_n for their complementary devices.

Bank
----

CSP3L_B4_X1 places two latches, the generator and two more latches side by side, so the generator sits in the middle of its fanout. Each part keeps its own rails, taps and wells, so the bank abuts on the same terms as a single cell. P and PN cannot cross the latches on Metal1, so they run as two horizontal Metal2 lines, PN from y = 0.105 um to 0.305 um and P from y = 3.465 um to 3.665 um, each ending 0.105 um inside the cell. The parts keep every other Metal2 shape between 0.515 um and 3.255 um, and each part reaches its lines through one Via1 and a vertical Metal2 stub on P and on PN. In the LEF both lines are obstructions, and every pin lies between them, where a router reaches it from above.

Layout
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Area
     - Wiring from ``signoff extract``
   * - CSP3L_X1
     - 10.08 um, 21 sites
     - 38.10 um\ :sup:`2`
     - 13.3 fF
   * - CSP3L_PG_X1
     - 6.72 um, 14 sites
     - 25.40 um\ :sup:`2`
     - 1.4 to 2.2 fF on each chain node
   * - CSP3L_B4_X1
     - 47.04 um, 98 sites
     - 177.81 um\ :sup:`2`, 44.45 um\ :sup:`2` a bit
     - 10.1 fF on P and 11.9 fF on PN

A bit of the bank takes 0.845 of the 52.62 um\ :sup:`2` of sg13g2_dfrbp_1. The areas are the ``lvs`` figures of ``signoff run signoff/ppl_sg13g2.toml``.

The latch places, from left to right, the qd_n and qd inverters, the fall gate with both pulse keepers and the rise gate, the NOR for r, the NAND for s, and the output stage with its keeper and the qb inverter. Each transmission gate has its PMOS and NMOS in one column with the poly cut between the rows, so P and PN each reach their gate through one straight strap. The generator follows the chain of CP3L_X1 with the clock inverter, the NAND in four columns and the P inverter at the right edge.

Write and pulse
---------------

The pulse of the generator and the write of a latch at 1.25 times the specification's limits are the locked rows ``pulse_write_csp3l_b4_x1`` and ``shared_fanout_csp3l_pg_x1``. The bank's row is met at tt and ss. The extracted bank writes every bit at ss with a 375 ps CLK slew up to 150 fF, three times the bench load, from ``signoff sim signoff/ppl_sg13g2.toml pulse_write_csp3l_b4_x1 --corner ss --samples 0 --at cload=50f,100f,150f,200f``.

.. list-table:: ``q_error`` of that run
   :header-rows: 1

   * - Load on every Q
     - 50 fF
     - 100 fF
     - 150 fF
     - 200 fF
   * - ``q_error``, VDD
     - 0.00005
     - 0.0044
     - 0.037
     - 0.126, over the 0.1 limit

The shared fanout bench places D at the latch's own Liberty setup before the closing edge of P, and at its hold after the next edge. D rising at that setup does not write the 1 at 50 fF in any of the four wire combinations, at tt or ss, and D rising at the hold lifts a held 0 by 0.23 V at tt. The latch's constraints are searched with 1 fF on Q, while a write of 50 fF needs D for the whole pulse, since nothing holds s or r once D has gone. The row therefore stands in signoff/pending until the latch has the self-timed write of CP3L_X1.

.. list-table:: ``q_error`` of the shared fanout bench with D at the latch's setup and hold, in VDD
   :header-rows: 1

   * - Wire on P and PN
     - tt
     - ss
   * - none and none
     - 1.003
     - 1.003
   * - none and 12.5 fF
     - 1.003
     - 1.003
   * - 12.5 fF and none
     - 1.004
     - 1.003
   * - 12.5 fF and 12.5 fF
     - 1.004
     - 1.003

The figures come from ``signoff sim signoff/ppl_sg13g2.toml shared_fanout_csp3l_pg_x1 --samples 0`` at each corner. At ss the closing edge of P in the run that places D comes 60 to 89 ps later than in the run that measured it, so D there has that much more setup than the Liberty gives.

The pulse widths at each corner and the skew of P and PN are in doc/characterisation.rst.

Against sg13g2_dfrbp_1
----------------------

The bank beats sg13g2_dfrbp_1 per bit in D-Q and in energy at every data activity, on extracted netlists of both, in the ``spec`` check of ``signoff run signoff/ppl_sg13g2.toml``.

.. list-table:: CSP3L_B4_X1 over sg13g2_dfrbp_1, the worse of tt and ss
   :header-rows: 1

   * - D-Q
     - Energy, activity 0
     - Energy, activity 0.5
     - Energy, activity 1
   * - 0.496
     - 0.916
     - 0.895
     - 0.863

Its clk-Q is 1.73 times that of sg13g2_dfrbp_1 at tt and 1.83 times at ss, from ``signoff sim signoff/ppl_sg13g2.toml versus_dfrbp_csp3l_b4_x1``, because a write waits for the generator's P and then passes a transmission gate and a NAND or NOR. No row of the specification bounds it. The hold of the bank follows the end of the pulse, as for CP3L_X1 before its self-timed write, and is in doc/characterisation.rst. benches/window_hold_bank.sp searches the hold of a cycle without a write for every bit and gives 0.771 ns at tt and 1.379 ns at ss, against the specification's 0.30 ns and 0.48 ns, so both rows are pending.

Keeper
------

benches/keeper_hold_latch.sp pulls 1 uA against Q after each write, holds P low and then high for 100 us with D opposite to Q, and drives 50 ps glitches of D inside a pulse of the generator. Q must stay within 10 % of its rail in each case, and with P held high it must take D once as P rises and then stay.

.. list-table:: Worst distance of Q from its rail, in VDD
   :header-rows: 1

   * - Case
     - tt
     - ss
   * - 1 uA pulled after each write
     - 0.012
     - 0.024
   * - P low for 100 us
     - 0.0007
     - 0.0013
   * - P high for 100 us
     - 0.0003
     - 0.0005
   * - D glitch inside the pulse
     - 1.034
     - 0.527

The figures come from ``signoff sim signoff/ppl_sg13g2.toml keeper_hold_csp3l_x1 --samples 0`` at each corner. A glitch of D inside the pulse reaches the NAND and NOR directly while P is high, and at tt a glitch to 1 flips a stored 0. The row is pending until the latch holds s and r as CP3L_X1 does.


Designs tried for the self-timed write
--------------------------------------

The bank's hold rows need the pulse to end soon after it has started a write, which in turn needs a latch that holds s or r once its gate has pulled it, as CP3L_X1 does. Three designs have been measured against the hold rows. Only the first is built. The other two were run as scratch ngspice decks outside the repository, on the bench files of benches/ with the sign-off's model sections, with the cells given in the table, so their figures are not sign-off figures.

Designs 2 and 3 share one latch. Its r is an OAI22 that rises while fall_in_n and D are both low and is then held high through a second branch gated by r_n until qd_n rises, that is until Q is written 0. Its s is the mirror AOI22 with s_b and qd_n. The holding branches are 0.3 um devices, r_n and s_b are minimum inverters, and the latch has 38 devices against 26. Its transmission gates, output stage and keeper are those of the built latch.

.. list-table:: Bank figures of each design
   :header-rows: 1
   :widths: 22 14 10 10 16 14 14

   * - Design
     - Cells in the run
     - Hold, tt
     - Hold, ss
     - P to PN skew, tt and ss
     - Energy, activity 0, tt and ss
     - Result
   * - 1. Built latch, generator with P on PN and four devices a stage
     - extracted, ``signoff sim`` of window_hold_csp3l_b4_x1
     - 0.771 ns
     - 1.379 ns
     - -75 to -165 ps, -113 to -225 ps
     - 0.916 extracted
     - built, hold rows pending
   * - 2. Self-timed latch, generator with P a NOR of clk_n and end and PN a NAND of CLK and end_n, one device and then two devices a stage
     - both schematic
     - 0.236 ns
     - 0.373 ns
     - -12 to 11 ps, -32 to 11 ps
     - 1.048 at ss on the schematic
     - writes at all five corners, energy over the limit
   * - 3. Self-timed latch, generator of design 1 with three devices a stage
     - generator extracted, latch schematic
     - 0.466 ns
     - 0.841 ns
     - -70 to -146 ps, -94 to -236 ps
     - 0.578, 0.566 on the schematic latch
     - writes at all five corners, shared fanout fails

The skew is the time of PN rising less that of P falling at the latch pins, over the four wire combinations of the shared fanout bench with a 375 ps CLK slew. Every write above is the shared fanout circuit with D settled, four latches at 50 fF, 375 ps CLK slew and none or 12.5 fF on each of P and PN, at tt, ss, ff, sf and fs.

Design 2 meets both hold rows and the 40 ps and 60 ps skew bound on the schematic, but its generator pays for it in drive. The series PMOS of the NOR and the drivers that keep the skew within the bound with 12.5 fF on either net add about 20 um of gate that switches on every clock. In a cycle without a write at ss, the extracted generator of this design with four extracted latches of design 1 drew 121 fC against 85 fC for the built generator, which puts the bank's energy ratio at activity 0 near 1.3. A copy with about a third less drive and two devices in each stage drew 64 fC against 80 fC on the schematic, still well above the 42 fC of the built generator there. It kept the skew within -1 to 43 ps at ss and its hold at 0.241 ns at tt and 0.396 ns at ss, but its energy ratio at activity 0 was already 0.815 at ss on the schematic. Extraction nearly doubles the energy of the bank at activity 0 (0.51 on the schematic of design 1, 0.916 extracted), mostly in the two Metal2 lines of P and PN, so the generator has little room for extra drive.

Design 3 keeps the built generator and cuts the hold by about 40 %. With two devices a stage instead of three, the write of 1 or 0 failed at tt, ff, sf and fs once PN carried 12.5 fF, so three is the shortest chain for it, and with the built latch the three-device chain fails the write at ff with 12.5 fF on PN. On the schematic latch, its energy ratios against sg13g2_dfrbp_1 are 0.578, 0.674 and 0.703 at tt for activity 0, 0.5 and 1, where the built latch with the same generator gives 0.587, 0.625 and 0.637, so the holding branches cost about 0.05 to 0.07 of the ratio at activity 0.5 and 1 before extraction. Its clk-Q ratio is 1.26 at tt and 1.30 at ss on the schematic latch, and 1.22 and 1.26 with the schematic of the built latch, so these runs say nothing yet about the extracted bank's 1.73 and 1.83. Its Liberty, characterised from the same netlists in a scratch build, gives a setup of 65 ps for D rising against P falling. In the shared fanout bench D rising at that setup pulls s down to 0.49 V, but s_b reaches only 0.22 V before P closes, so the hold never takes over and the 50 fF write of 1 fails at ss in every wire combination and at tt in two of the four. The same setup searched with 40 fF on Q instead of 1 fF came out at 64.6 ps, so the trial's load does not explain it. A copy of that latch whose s_b and r_n inverters switch early, with a 1.0 um PMOS for s_b and a 0.5 um NMOS for r_n, gave a setup of 67 ps and the same failures. In both copies the second run of the bench closed P 2 to 21 ps earlier than the first run that placed D, so D met the generator's real edge a few picoseconds inside the Liberty's setup. A latch setup defined as the latest D that is still captured has no margin at all, and a self-timed latch fails outright just inside it. With every setup of those tables moved 10, 20 or 40 ps earlier, all the writes passed, but D rising at the Liberty's hold, 69 to 116 ps before P closed, then wrote 1 in the cycle that should write nothing, at tt with 12.5 fF on PN and at ss with no wire. The setup and the hold of this latch meet at one instant, the moment its hold takes over, so both tables sit on the edge that the generator's real P moves by a few picoseconds. The next design therefore needs setup and hold with margin, for example by the push-out of D to Q as for the self-pulsed cells, besides a latch whose hold takes over before P can close. The 50 ps glitch case also needs a new look, since every self-timed variant tried still moved Q by 1.03 VDD at tt.

With the generator of design 2 and with two other generators tried on the way to it, the operating point of the window hold and comparison benches left one bank's Q at 0.61 V, the metastable point of its keeper, and the first clock edge did not move it, because qd read that Q as 1 and D was 1. The benches start from the operating point, so a latch whose operating point can land there needs the benches to set Q before the first edge.
