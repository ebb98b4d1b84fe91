* CP3L_X1 stand-in for the chain settling check of versus_dfrbp: a kit flip-flop gives Q, and clk_delay_n is CLK
* inverted after 0.35 ns while D is 0 and after 0.65 ns while D is 1, against a CLK high time of about 1 ns
.subckt CP3L_X1 Q CLK D VDD VSS
xflop Q q_n CLK D VDD VDD VSS sg13g2_dfrbp_1
eclock clock_copy VSS CLK VSS 1
tshort clock_copy VSS clock_short VSS z0=50 td=0.35n
rshort clock_short VSS 50
tlong clock_copy VSS clock_long VSS z0=50 td=0.65n
rlong clock_long VSS 50
bchain clk_delay_n VSS v=v(VDD,VSS) - (v(D,VSS) > 0.5*v(VDD,VSS) ? v(clock_long,VSS) : v(clock_short,VSS))
.ends
