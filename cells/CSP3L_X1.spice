.subckt CSP3L_X1 Q D P PN VDD VSS

* fall gate, PN to fall_in_n while qd is high, and fall_in_n held high otherwise
XN1 fall_in_n qd PN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u
XP1 fall_in_n qd_n PN VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.21775p pd=1.595u as=0.17p ps=1.68u
XP2 fall_in_n qd VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.21775p pd=1.245u as=0.1005p ps=1.34u

* rise gate, P to rise_in while qd is low, and rise_in held low otherwise
XN2 rise_in qd_n P VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.21775p pd=1.595u as=0.17p ps=1.68u
XP3 rise_in qd P VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u
XN3 rise_in qd VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.21775p pd=1.245u as=0.1005p ps=1.34u

* r, high while fall_in_n and D are both low
XP4 r fall_in_n fall_stack VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.095p ps=0.88u
XP5 fall_stack D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.095p pd=0.88u as=0.088p ps=0.98u
XN4 r fall_in_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p pd=0.68u as=0.102p ps=1.28u
XN5 r D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p pd=0.68u as=0.088p ps=0.78u

* s, low while rise_in and D are both high
XN6 s rise_in rise_stack VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.095p ps=0.88u
XN7 rise_stack D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.095p pd=0.88u as=0.088p ps=0.98u
XP6 s rise_in VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.057p pd=0.68u as=0.4865p ps=1.63u
XP7 s D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.057p pd=0.68u as=0.088p ps=0.78u

* push-pull output
XN8 Q r VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.13105p pd=1.445u as=0.1363p ps=1.37u
XP8 Q s VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.19565p pd=2.015u as=0.4865p ps=2.45u

* keeper, off while its own side is written
XP9 Q qb keep_up VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.19565p pd=1.045u as=0.03075p ps=0.56u
XP10 keep_up r VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.03075p pd=0.56u as=0.09025p ps=0.735u
XN9 keep_down s VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.03075p pd=0.56u as=0.1005p ps=1.34u
XN10 Q qb keep_down VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.13105p pd=0.855u as=0.03075p ps=0.56u

* qb, qd and qd_n
XN11 qb Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.1363p ps=0.93u
XP11 qb Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.09025p ps=1.085u
XN12 qd qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u
XP12 qd qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.111p pd=1.34u as=0.066p ps=0.74u
XN13 qd_n qd VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u
XP13 qd_n qd VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.111p pd=1.34u as=0.066p ps=0.74u
.ends
