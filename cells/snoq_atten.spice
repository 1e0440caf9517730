.subckt snoq_atten bp bpa vcm vss
* five equal units, two above the tap and three below, so A_BP = 3/5
XR1 bp n1 vss rppd w=0.5u l=210u ; 107 kOhm unit
XR2 n1 bpa vss rppd w=0.5u l=210u ; unit
XR3 bpa n2 vss rppd w=0.5u l=210u ; unit
XR4 n2 n3 vss rppd w=0.5u l=210u ; unit
XR5 n3 vcm vss rppd w=0.5u l=210u ; unit
XC1 bpa vss cparasitic c=10f
.ends
