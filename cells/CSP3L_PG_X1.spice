.subckt CSP3L_PG_X1 P PN CLK VDD VSS

* clock inverter
XN1 clk_n CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.09025p ps=0.735u
XP1 clk_n CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.09025p ps=0.735u

* delay chain, slow rise
XN2 clk_delay clk_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u
XP2 clk_delay clk_n rise_stack1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.033p ps=0.59u
XP3 rise_stack1 clk_n rise_stack2 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.033p pd=0.59u as=0.0135p ps=0.33u
XP4 rise_stack2 clk_n rise_stack3 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0135p pd=0.33u as=0.0135p ps=0.33u
XP5 rise_stack3 clk_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0135p pd=0.33u as=0.0555p ps=0.74u

* delay chain, slow fall
XN3 clk_delay_n clk_delay fall_stack1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.033p ps=0.59u
XN4 fall_stack1 clk_delay fall_stack2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.033p pd=0.59u as=0.0135p ps=0.33u
XN5 fall_stack2 clk_delay fall_stack3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0135p pd=0.33u as=0.0135p ps=0.33u
XN6 fall_stack3 clk_delay VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0135p pd=0.33u as=0.0555p ps=0.74u
XP6 clk_delay_n clk_delay VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u

* PN, low while CLK and clk_delay_n are both high; every device is drawn as two fingers
XN7 PN CLK pulse_1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.095p pd=0.88u as=0.095p ps=0.88u
XN8 PN CLK pulse_1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.095p pd=0.88u as=0.095p ps=0.88u
XN9 pulse_1 clk_delay_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.095p pd=0.88u as=0.09025p ps=1.085u
XN10 pulse_1 clk_delay_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.095p pd=0.88u as=0.095p ps=0.88u
XP7 PN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.095p pd=0.88u as=0.095p ps=0.88u
XP8 PN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.095p pd=0.88u as=0.095p ps=0.88u
XP9 PN clk_delay_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.095p pd=0.88u as=0.09025p ps=1.085u
XP10 PN clk_delay_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.095p pd=0.88u as=0.1725p ps=1.13u

* P, the complement of PN one gate later at both edges
XN11 P PN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.095p ps=0.88u
XP11 P PN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.1725p ps=1.63u
.ends
