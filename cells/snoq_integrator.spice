.subckt snoq_integrator vdd vss inp inn out pbias
xot tail pbias vdd vdd sg13_hv_pmos w=20u l=2u  ; 2 uA, gain at the ripple
xoa mirror inp tail vdd sg13_hv_pmos w=20u l=1u
xob out inn tail vdd sg13_hv_pmos w=20u l=1u
xol mirror mirror vss vss sg13_hv_nmos w=4u l=2u
xom out mirror vss vss sg13_hv_nmos w=4u l=2u
xwtail tail vss cparasitic c=5f
xwmirror mirror vss cparasitic c=5f
.ends
