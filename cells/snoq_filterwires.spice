* snoq_filterwires
.subckt snoq_filterwires vss va lp bp
* Wiring of the filter's nodes as extracted from its layout (signoff extract, tt). The benches
* simulate the filter's schematic, which has no wire loads because LVS refuses them.
Xwireva va vss cparasitic c=30f
Xwirelp lp vss cparasitic c=70f
Xwirebp bp vss cparasitic c=120f
.ends snoq_filterwires
