.subckt CP3L_X1 Q CLK D VDD VSS

* clock inverter
XN1 clk_n CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.05625p ps=0.635u
XP1 clk_n CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.19565p ps=1.045u

* delay chain, two devices a stage
XN2 clk_delay clk_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u
XP2 clk_delay clk_n rise_stack VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.033p ps=0.59u
XP3 rise_stack clk_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.033p pd=0.59u as=0.0555p ps=0.74u
XN3 clk_delay_n clk_delay fall_stack VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.033p ps=0.59u
XN4 fall_stack clk_delay VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.033p pd=0.59u as=0.0555p ps=0.74u
XP4 clk_delay_n clk_delay VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u

* data inverter
XN5 data_n D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.1005p ps=1.34u
XP5 data_n D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.111p pd=1.34u as=0.111p ps=1.34u

* fall stack, fall_n low in the window while Q is 1 and D is 0
XN6 fall_n CLK fall_1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.185p pd=1.74u as=0.11p ps=0.94u
XN7 fall_1 qd fall_2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.11p pd=0.94u as=0.09775p ps=1.115u
XN8 fall_2 data_n fall_3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.185p pd=1.74u as=0.11p ps=0.94u
XN9 fall_3 clk_delay_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.11p pd=0.94u as=0.09775p ps=1.115u

* fall hold, fall_n kept low while CLK and qd are high
XN10 fall_2 r VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.09775p pd=0.765u as=0.09775p ps=0.765u

* fall pull-ups, the complement of the stack and the hold
XP6 fall_n CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.1005p ps=1.34u
XP7 fall_n qd VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.0555p ps=0.74u
XP8 fall_n data_n fall_pu VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.1005p ps=1.34u
XP9 fall_n clk_delay_n fall_pu VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.0555p ps=0.74u
XP10 fall_pu r VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.0555p ps=0.74u

* r driver
XN11 r fall_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.05625p ps=0.785u
XP11 r fall_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p pd=2.92u as=0.19565p ps=2.015u

* rise stack, s low in the window while Q is 0 and D is 1
XN12 s CLK rise_1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.185p pd=1.74u as=0.11p ps=0.94u
XN13 rise_1 qb rise_2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.11p pd=0.94u as=0.09775p ps=1.115u
XN14 rise_2 D rise_3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.185p pd=1.74u as=0.11p ps=0.94u
XN15 rise_3 clk_delay_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.11p pd=0.94u as=0.09775p ps=1.115u

* rise hold, s kept low while CLK and qb are high
XN16 rise_2 s_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.09775p pd=0.765u as=0.09775p ps=0.765u

* rise pull-ups, the complement of the stack and the hold
XP12 s CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.1005p ps=1.34u
XP13 s qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.0555p ps=0.74u
XP14 s D rise_pu VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.1005p ps=1.34u
XP15 s clk_delay_n rise_pu VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.0555p ps=0.74u
XP16 rise_pu s_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.0555p ps=0.74u

* s_b driver
XN17 s_b s VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.17175p ps=0.965u
XP17 s_b s VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u

* push-pull output
XN18 Q r VSS VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.15825p pd=1.685u as=0.17175p ps=1.715u
XP18 Q s VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.19565p pd=2.015u as=0.2079p ps=1.84u

* keeper, off while its own side is written
XP19 Q qb keep_up VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.19565p pd=1.045u as=0.03075p ps=0.56u
XP20 keep_up r VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.03075p pd=0.56u as=0.0555p ps=0.74u
XN19 keep_down s VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.03075p pd=0.56u as=0.05625p ps=0.635u
XN20 Q qb keep_down VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.15825p pd=0.935u as=0.03075p ps=0.56u

* qb and qd
XN21 qb Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.05625p ps=0.785u
XP21 qb Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.2079p ps=1.22u
XN22 qd qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.1005p ps=1.34u
XP22 qd qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.111p pd=1.34u as=0.111p ps=1.34u
.ends
