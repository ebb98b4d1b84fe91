* CP3L_X1 with each delay stage cut to a single device, cells/CP3L_X1.spice with tests/faults/short_pulse_chain.patch applied, the failing case of the ff write check
.subckt CP3L_X1 Q CLK D VDD VSS

* clock inverter
XN1 clk_n CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u
XP1 clk_n CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.06075p ps=0.665u

* delay chain, slow rise
XN2 clk_delay clk_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u
XP2 clk_delay clk_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.033p ps=0.59u
XP3 VDD clk_n rise_stack2 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.033p pd=0.59u as=0.0135p ps=0.33u
XP4 rise_stack2 clk_n rise_stack3 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0135p pd=0.33u as=0.0135p ps=0.33u
XP5 rise_stack3 clk_n rise_stack4 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0135p pd=0.33u as=0.0135p ps=0.33u
XP6 rise_stack4 clk_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0135p pd=0.33u as=0.0555p ps=0.74u

* delay chain, slow fall
XN3 clk_delay_n clk_delay VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.033p ps=0.59u
XN4 VSS clk_delay fall_stack2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.033p pd=0.59u as=0.0135p ps=0.33u
XN5 fall_stack2 clk_delay fall_stack3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0135p pd=0.33u as=0.0135p ps=0.33u
XN6 fall_stack3 clk_delay fall_stack4 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0135p pd=0.33u as=0.0135p ps=0.33u
XN7 fall_stack4 clk_delay VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0135p pd=0.33u as=0.0555p ps=0.74u
XP7 clk_delay_n clk_delay VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u

* data inverter
XN8 data_n D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u
XP8 data_n D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.111p pd=1.34u as=0.06075p ps=0.815u

* fall write stack, fall_n low in the window while Q is 1 and D is 0
XN9 fall_n CLK fall_1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.11p ps=0.94u
XN10 fall_1 clk_delay_n fall_2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.11p pd=0.94u as=0.11p ps=0.94u
XN11 fall_2 qd fall_3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.11p pd=0.94u as=0.11p ps=0.94u
XN12 fall_3 data_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.11p pd=0.94u as=0.185p ps=1.74u
XP9 fall_n CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.123p ps=1.19u
XP10 fall_n clk_delay_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.0555p ps=0.74u
XP11 fall_n qd VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.0555p ps=0.74u
XP12 fall_n data_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.1005p ps=1.34u

* rise write stack, s low in the window while Q is 0 and D is 1
XN13 s CLK rise_1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.11p ps=0.94u
XN14 rise_1 D rise_2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.11p pd=0.94u as=0.11p ps=0.94u
XN15 rise_2 clk_delay_n rise_3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.11p pd=0.94u as=0.11p ps=0.94u
XN16 rise_3 qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.11p pd=0.94u as=0.0955p ps=1.01u
XP13 s CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.123p ps=1.19u
XP14 s D VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.0555p ps=0.74u
XP15 s clk_delay_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.0555p ps=0.74u
XP16 s qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.14125p ps=0.885u

* r driver
XN17 r fall_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.0955p ps=0.81u
XP17 r fall_n VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p pd=2.28u as=0.14125p ps=1.535u

* push-pull output
XN18 Q r VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.13105p pd=1.445u as=0.1363p ps=1.37u
XP18 Q s VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.19565p pd=2.015u as=0.4144p ps=2.98u

* keeper, off while its own side is written
XP19 Q qb keep_up VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.19565p pd=1.045u as=0.03075p ps=0.56u
XP20 keep_up r VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.03075p pd=0.56u as=0.09025p ps=0.735u
XN19 keep_down s VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.03075p pd=0.56u as=0.1005p ps=1.34u
XN20 Q qb keep_down VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.13105p pd=0.855u as=0.03075p ps=0.56u

* qb and qd
XN21 qb Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.1363p ps=0.93u
XP21 qb Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.09025p ps=1.085u
XN22 qd qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.1005p ps=1.34u
XP22 qd qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.111p pd=1.34u as=0.111p ps=1.34u
.ends
