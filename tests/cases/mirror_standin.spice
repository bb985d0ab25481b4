* stand-in cells for the mirror bench: a resistor for the input diode and a current-controlled output
* the test rewrites the .param line, so every scale sits on it
.param vdd=3.3 s1=1 s2=1 s3=1 s4=1

.subckt mirror_n_w2_l20_1to2 IN OUT VSS
VSENSE IN INS 0
RIN INS VSS 1meg
FOUT OUT VSS VSENSE {2*s1}
.ends mirror_n_w2_l20_1to2

.subckt mirror_p_w2_l20_2to2 IN OUT VDD
VSENSE VDD INS 0
RIN INS IN 1meg
FOUT VDD OUT VSENSE {1*s2}
.ends mirror_p_w2_l20_2to2

.subckt mirror_n_w5_l20_2to2 IN OUT VSS
VSENSE IN INS 0
RIN INS VSS 200k
FOUT OUT VSS VSENSE {1*s3}
.ends mirror_n_w5_l20_2to2

.subckt mirror_p_w2p5_l20_ng2_2to2_well IN OUT VDD WELL
VSENSE VDD INS 0
RIN INS IN 400k
FOUT VDD OUT VSENSE {1*s4}
.ends mirror_p_w2p5_l20_ng2_2to2_well
