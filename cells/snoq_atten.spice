.subckt snoq_atten bp bpa vcm vss
* ten equal units, three above the tap and seven below, so A_BP = 7/10
XR1 bp n1 vss rppd w=0.5u l=105u ; 54 kOhm unit, 540 kOhm in all
XR2 n1 n2 vss rppd w=0.5u l=105u
XR3 n2 bpa vss rppd w=0.5u l=105u
XR4 bpa n4 vss rppd w=0.5u l=105u
XR5 n4 n5 vss rppd w=0.5u l=105u
XR6 n5 n6 vss rppd w=0.5u l=105u
XR7 n6 n7 vss rppd w=0.5u l=105u
XR8 n7 n8 vss rppd w=0.5u l=105u
XR9 n8 n9 vss rppd w=0.5u l=105u
XR10 n9 vcm vss rppd w=0.5u l=105u
XC1 bpa vss cparasitic c=10f
.ends
