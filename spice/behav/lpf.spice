* lpf, behavioural: the architecture's first-cut values as ideal elements.
.subckt lpf vtune vss
R1 vtune n1 36k
C1 n1 vss 30p
C2 vtune vss 0.7p
.ends lpf
