.subckt CSP3L_B4_X1 Q[0] Q[1] Q[2] Q[3] CLK D[0] D[1] D[2] D[3] VDD VSS
Xbit0 Q[0] D[0] P PN VDD VSS CSP3L_X1
Xbit1 Q[1] D[1] P PN VDD VSS CSP3L_X1
Xpulse P PN CLK VDD VSS CSP3L_PG_X1
Xbit2 Q[2] D[2] P PN VDD VSS CSP3L_X1
Xbit3 Q[3] D[3] P PN VDD VSS CSP3L_X1
.ends
