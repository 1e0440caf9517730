* snoq_filterwires with the filter extracted: its wiring is in the extracted netlist
.subckt snoq_filterwires vss va lp bp
.ends snoq_filterwires
