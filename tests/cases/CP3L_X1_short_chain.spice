* CP3L_X1 with each delay stage cut to a single device, the failing case of the ff write check
.subckt CP3L_X1 Q CLK D VDD VSS

* clock inverter
XN1 clk_n CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP1 clk_n CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* delay chain, slow rise
XN2 clk_delay clk_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP2 clk_delay clk_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* delay chain, slow fall
XN3 clk_delay_n clk_delay VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP7 clk_delay_n clk_delay VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* fall pulse, nand of CLK, clk_delay_n and qd
XN8 fall_n CLK fall_nand1 VSS sg13_lv_nmos w=0.5u l=0.13u
XN9 fall_nand1 clk_delay_n fall_nand2 VSS sg13_lv_nmos w=0.5u l=0.13u
XN10 fall_nand2 qd VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP8 fall_n CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP9 fall_n clk_delay_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP10 fall_n qd VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* rise pulse, nor of clk_n, clk_delay and qd
XP11 rise clk_n rise_nor1 VDD sg13_lv_pmos w=0.5u l=0.13u
XP12 rise_nor1 clk_delay rise_nor2 VDD sg13_lv_pmos w=0.5u l=0.13u
XP13 rise_nor2 qd VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN11 rise clk_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XN12 rise clk_delay VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XN13 rise qd VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* fall path, r = !d during the fall pulse
XP14 r fall_n fall_path VDD sg13_lv_pmos w=0.5u l=0.13u
XP15 fall_path D VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN14 r D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN15 r fall_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* rise path, s = !d during the rise pulse
XN16 s rise rise_path VSS sg13_lv_nmos w=0.5u l=0.13u
XN17 rise_path D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP16 s D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP17 s rise VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* push-pull output
XN18 Q r VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP18 Q s VDD VDD sg13_lv_pmos w=1.12u l=0.13u

* keeper, off while its own side is written
XP19 Q qb keep_up VDD sg13_lv_pmos w=0.15u l=0.13u
XP20 keep_up r VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XN19 keep_down s VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XN20 Q qb keep_down VSS sg13_lv_nmos w=0.15u l=0.13u

* qb and qd
XN21 qb Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP21 qb Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN22 qd qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP22 qd qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends
