* stand-in cells for the rppd_ratio bench: plain resistors with a scale per resistor
* the test rewrites the .param line, so every scale and unit value sits on it
.param vdd=3.3 ru=10k ru1=43.812k ru2=5.2083k s_r1=1 s_r3=1 s_rt=1 s_rm=1 s_rb=1 s_ra=1 s_rbo=1 rbal=836.19 s_b0=1 s_b1=1 s_b2=1 s_b3=1 s_b4=1 s_b5=1 s_b6=1 s_bf=1

.subckt rppd_core P E G VSS
RR1 P E {2.5*ru*s_r1}
RR3 E G {11*ru*s_r3}
.ends rppd_core

.subckt rppd_divider TOP TAPB TAPA BOT VSS
RRT TOP TAPB {10*ru*s_rt}
RRM TAPB TAPA {0.5*ru*s_rm}
RRB TAPA BOT {48*ru*s_rb}
.ends rppd_divider

.subckt rppd_odd RA_A RA_B RB_A RB_B VSS
RRA RA_A RA_B {3*ru*s_ra}
RRB RB_A RB_B {2*ru*s_rbo}
.ends rppd_odd

.subckt rppd_bal N0 N1 N2 N3 N4 N5 N6 N7 TOP VSS
RB0 N0 N1 {rbal*s_b0}
RB1 N1 N2 {2*rbal*s_b1}
RB2 N2 N3 {4*rbal*s_b2}
RB3 N3 N4 {8*rbal*s_b3}
RB4 N4 N5 {16*rbal*s_b4}
RB5 N5 N6 {32*rbal*s_b5}
RB6 N6 N7 {64*rbal*s_b6}
RBF N7 TOP {rbal*s_bf}
.ends rppd_bal

.subckt rppd_unit_w0p5_l86 PLUS MINUS VSS
RU PLUS MINUS {ru1}
.ends rppd_unit_w0p5_l86

.subckt rppd_unit_w1_l20 PLUS MINUS VSS
RU PLUS MINUS {ru2}
.ends rppd_unit_w1_l20

.subckt rppd PLUS MINUS VSS w=1e-6 l=1e-6 m=1 b=0
RK PLUS MINUS {260*l/(w+0.012e-6)+70e-6/w}
.ends rppd
