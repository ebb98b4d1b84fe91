* CP3L_X1 with each delay stage cut to a single device, written by python -m layout build with tests/faults/short_pulse_chain.patch applied, the failing case of the ff write check
.subckt CP3L_X1 Q CLK D VDD VSS
XP0 clk_delay clk_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u
XP1 VDD clk_n rise_stack2 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.0135p ps=0.33u
XP2 rise_stack2 clk_n rise_stack3 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0135p pd=0.33u as=0.0135p ps=0.33u
XP3 rise_stack3 clk_n rise_stack4 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0135p pd=0.33u as=0.0135p ps=0.33u
XP4 rise_stack4 clk_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0135p pd=0.33u as=0.0555p ps=0.74u
XP5 VDD clk_delay clk_delay_n VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.1005p ps=1.34u
XP6 clk_n CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.06075p ps=0.665u
XP7 VDD D data_n VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.06075p pd=0.815u as=0.111p ps=1.34u
XP8 VDD data_n fall_n VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u
XP9 fall_n qd VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.0555p ps=0.74u
XP10 VDD clk_delay_n fall_n VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.0555p ps=0.74u
XP11 fall_n CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.123p ps=1.19u
XP12 VDD CLK s VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.123p pd=1.19u as=0.0555p ps=0.74u
XP13 s D VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.0555p ps=0.74u
XP14 VDD clk_delay_n s VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.0555p ps=0.74u
XP15 s qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.14125p ps=0.885u
XP16 VDD fall_n r VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.14125p pd=1.535u as=0.272p ps=2.28u
XP17 VDD s Q VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.4144p pd=2.98u as=0.19565p ps=2.015u
XP18 Q qb keep_up VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.19565p pd=1.045u as=0.03075p ps=0.56u
XP19 keep_up r VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.03075p pd=0.56u as=0.09025p ps=0.735u
XP20 VDD Q qb VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.09025p pd=1.085u as=0.17p ps=1.68u
XP21 VDD qb qd VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.111p pd=1.34u as=0.111p ps=1.34u
XN0 clk_delay clk_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u
XN1 VSS clk_delay fall_stack4 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.0135p ps=0.33u
XN2 fall_stack4 clk_delay fall_stack3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0135p pd=0.33u as=0.0135p ps=0.33u
XN3 fall_stack3 clk_delay fall_stack2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0135p pd=0.33u as=0.0135p ps=0.33u
XN4 fall_stack2 clk_delay VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0135p pd=0.33u as=0.0555p ps=0.74u
XN5 VSS clk_delay clk_delay_n VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.1005p ps=1.34u
XN6 clk_n CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u
XN7 VSS D data_n VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.1005p ps=1.34u
XN8 VSS data_n fall_3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.185p pd=1.74u as=0.11p ps=0.94u
XN9 fall_3 qd fall_2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.11p pd=0.94u as=0.11p ps=0.94u
XN10 fall_2 clk_delay_n fall_1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.11p pd=0.94u as=0.11p ps=0.94u
XN11 fall_1 CLK fall_n VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.11p pd=0.94u as=0.17p ps=1.68u
XN12 s CLK rise_1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.11p ps=0.94u
XN13 rise_1 D rise_2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.11p pd=0.94u as=0.11p ps=0.94u
XN14 rise_2 clk_delay_n rise_3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.11p pd=0.94u as=0.11p ps=0.94u
XN15 rise_3 qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.11p pd=0.94u as=0.0955p ps=1.01u
XN16 VSS fall_n r VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.0955p pd=0.81u as=0.102p ps=1.28u
XN17 VSS s keep_down VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.03075p ps=0.56u
XN18 keep_down qb Q VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.03075p pd=0.56u as=0.13105p ps=0.855u
XN19 Q r VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.13105p pd=1.445u as=0.1363p ps=1.37u
XN20 VSS Q qb VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1363p pd=0.93u as=0.102p ps=1.28u
XN21 VSS qb qd VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.1005p ps=1.34u
.ends
