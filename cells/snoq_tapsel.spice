* SNOQ tap selector
.subckt snoq_tapsel vdd vss top bottom code0 code1 code2 code3 tap
* 20 kOhm string, tap k at sqrt((4 + k)/19), lengths allow for the 70 Ohm heads
xs0 bottom string0 vss rppd w=1u l=35.45u  ; 9.18 kOhm
xs1 string0 string1 vss rppd w=1u l=3.94u  ; 1.08 kOhm
xs2 string1 string2 vss rppd w=1u l=3.54u  ; 0.98 kOhm
xs3 string2 string3 vss rppd w=1u l=3.23u  ; 0.90 kOhm
xs4 string3 string4 vss rppd w=1u l=2.99u  ; 0.84 kOhm
xs5 string4 string5 vss rppd w=1u l=2.79u  ; 0.79 kOhm
xs6 string5 string6 vss rppd w=1u l=2.63u  ; 0.74 kOhm
xs7 string6 string7 vss rppd w=1u l=2.48u  ; 0.71 kOhm
xs8 string7 string8 vss rppd w=1u l=2.36u  ; 0.68 kOhm
xs9 string8 string9 vss rppd w=1u l=2.25u  ; 0.65 kOhm
xs10 string9 string10 vss rppd w=1u l=2.16u  ; 0.62 kOhm
xs11 string10 string11 vss rppd w=1u l=2.07u  ; 0.60 kOhm
xs12 string11 string12 vss rppd w=1u l=2.00u  ; 0.58 kOhm
xs13 string12 string13 vss rppd w=1u l=1.93u  ; 0.56 kOhm
xs14 string13 string14 vss rppd w=1u l=1.86u  ; 0.55 kOhm
xs15 string14 top vss rppd w=1u l=1.80u  ; 0.53 kOhm
* equalisers to 0.25 of the string, the three taps nearest midway need none
xe3 string3 equal3 vss rppd w=1u l=0.62u  ; 0.23 kOhm
xe4 string4 equal4 vss rppd w=1u l=1.45u  ; 0.44 kOhm
xe5 string5 equal5 vss rppd w=1u l=2.49u  ; 0.71 kOhm
xe6 string6 equal6 vss rppd w=1u l=3.69u  ; 1.02 kOhm
xe7 string7 equal7 vss rppd w=1u l=5.03u  ; 1.36 kOhm
xe8 string8 equal8 vss rppd w=1u l=6.49u  ; 1.74 kOhm
xe9 string9 equal9 vss rppd w=1u l=8.06u  ; 2.14 kOhm
xe10 string10 equal10 vss rppd w=1u l=9.73u  ; 2.57 kOhm
xe11 string11 equal11 vss rppd w=1u l=11.48u  ; 3.02 kOhm
xe12 string12 equal12 vss rppd w=1u l=13.31u  ; 3.49 kOhm
xe13 string13 equal13 vss rppd w=1u l=15.21u  ; 3.98 kOhm
xe14 string14 equal14 vss rppd w=1u l=17.17u  ; 4.48 kOhm
xe15 top equal15 vss rppd w=1u l=19.19u  ; 5.00 kOhm
* code inverters, true and complement for the gates
xib0 inverse0 code0 vdd vdd sg13_hv_pmos w=1u l=0.5u
xnb0 inverse0 code0 vss vss sg13_hv_nmos w=1u l=0.5u
xit0 true0 inverse0 vdd vdd sg13_hv_pmos w=2u l=0.5u
xnt0 true0 inverse0 vss vss sg13_hv_nmos w=2u l=0.5u
xib1 inverse1 code1 vdd vdd sg13_hv_pmos w=1u l=0.5u
xnb1 inverse1 code1 vss vss sg13_hv_nmos w=1u l=0.5u
xit1 true1 inverse1 vdd vdd sg13_hv_pmos w=2u l=0.5u
xnt1 true1 inverse1 vss vss sg13_hv_nmos w=2u l=0.5u
xib2 inverse2 code2 vdd vdd sg13_hv_pmos w=1u l=0.5u
xnb2 inverse2 code2 vss vss sg13_hv_nmos w=1u l=0.5u
xit2 true2 inverse2 vdd vdd sg13_hv_pmos w=2u l=0.5u
xnt2 true2 inverse2 vss vss sg13_hv_nmos w=2u l=0.5u
xib3 inverse3 code3 vdd vdd sg13_hv_pmos w=1u l=0.5u
xnb3 inverse3 code3 vss vss sg13_hv_nmos w=1u l=0.5u
xit3 true3 inverse3 vdd vdd sg13_hv_pmos w=2u l=0.5u
xnt3 true3 inverse3 vss vss sg13_hv_nmos w=2u l=0.5u
* level 1, code0
xn00l string0 inverse0 first0 vss sg13_hv_nmos w=1u l=0.5u  ; small, light load on the string nodes
xp00l string0 true0 first0 vdd sg13_hv_pmos w=2u l=0.5u
xn00h string1 true0 first0 vss sg13_hv_nmos w=1u l=0.5u
xp00h string1 inverse0 first0 vdd sg13_hv_pmos w=2u l=0.5u
xn01l string2 inverse0 first1 vss sg13_hv_nmos w=1u l=0.5u
xp01l string2 true0 first1 vdd sg13_hv_pmos w=2u l=0.5u
xn01h equal3 true0 first1 vss sg13_hv_nmos w=1u l=0.5u
xp01h equal3 inverse0 first1 vdd sg13_hv_pmos w=2u l=0.5u
xn02l equal4 inverse0 first2 vss sg13_hv_nmos w=1u l=0.5u
xp02l equal4 true0 first2 vdd sg13_hv_pmos w=2u l=0.5u
xn02h equal5 true0 first2 vss sg13_hv_nmos w=1u l=0.5u
xp02h equal5 inverse0 first2 vdd sg13_hv_pmos w=2u l=0.5u
xn03l equal6 inverse0 first3 vss sg13_hv_nmos w=1u l=0.5u
xp03l equal6 true0 first3 vdd sg13_hv_pmos w=2u l=0.5u
xn03h equal7 true0 first3 vss sg13_hv_nmos w=1u l=0.5u
xp03h equal7 inverse0 first3 vdd sg13_hv_pmos w=2u l=0.5u
xn04l equal8 inverse0 first4 vss sg13_hv_nmos w=1u l=0.5u
xp04l equal8 true0 first4 vdd sg13_hv_pmos w=2u l=0.5u
xn04h equal9 true0 first4 vss sg13_hv_nmos w=1u l=0.5u
xp04h equal9 inverse0 first4 vdd sg13_hv_pmos w=2u l=0.5u
xn05l equal10 inverse0 first5 vss sg13_hv_nmos w=1u l=0.5u
xp05l equal10 true0 first5 vdd sg13_hv_pmos w=2u l=0.5u
xn05h equal11 true0 first5 vss sg13_hv_nmos w=1u l=0.5u
xp05h equal11 inverse0 first5 vdd sg13_hv_pmos w=2u l=0.5u
xn06l equal12 inverse0 first6 vss sg13_hv_nmos w=1u l=0.5u
xp06l equal12 true0 first6 vdd sg13_hv_pmos w=2u l=0.5u
xn06h equal13 true0 first6 vss sg13_hv_nmos w=1u l=0.5u
xp06h equal13 inverse0 first6 vdd sg13_hv_pmos w=2u l=0.5u
xn07l equal14 inverse0 first7 vss sg13_hv_nmos w=1u l=0.5u
xp07l equal14 true0 first7 vdd sg13_hv_pmos w=2u l=0.5u
xn07h equal15 true0 first7 vss sg13_hv_nmos w=1u l=0.5u
xp07h equal15 inverse0 first7 vdd sg13_hv_pmos w=2u l=0.5u
* level 2, code1
xn10l first0 inverse1 second0 vss sg13_hv_nmos w=2u l=0.5u  ; wider, the path resistance is common to every code
xp10l first0 true1 second0 vdd sg13_hv_pmos w=4u l=0.5u
xn10h first1 true1 second0 vss sg13_hv_nmos w=2u l=0.5u
xp10h first1 inverse1 second0 vdd sg13_hv_pmos w=4u l=0.5u
xn11l first2 inverse1 second1 vss sg13_hv_nmos w=2u l=0.5u
xp11l first2 true1 second1 vdd sg13_hv_pmos w=4u l=0.5u
xn11h first3 true1 second1 vss sg13_hv_nmos w=2u l=0.5u
xp11h first3 inverse1 second1 vdd sg13_hv_pmos w=4u l=0.5u
xn12l first4 inverse1 second2 vss sg13_hv_nmos w=2u l=0.5u
xp12l first4 true1 second2 vdd sg13_hv_pmos w=4u l=0.5u
xn12h first5 true1 second2 vss sg13_hv_nmos w=2u l=0.5u
xp12h first5 inverse1 second2 vdd sg13_hv_pmos w=4u l=0.5u
xn13l first6 inverse1 second3 vss sg13_hv_nmos w=2u l=0.5u
xp13l first6 true1 second3 vdd sg13_hv_pmos w=4u l=0.5u
xn13h first7 true1 second3 vss sg13_hv_nmos w=2u l=0.5u
xp13h first7 inverse1 second3 vdd sg13_hv_pmos w=4u l=0.5u
* level 3, code2
xn20l second0 inverse2 third0 vss sg13_hv_nmos w=2u l=0.5u
xp20l second0 true2 third0 vdd sg13_hv_pmos w=4u l=0.5u
xn20h second1 true2 third0 vss sg13_hv_nmos w=2u l=0.5u
xp20h second1 inverse2 third0 vdd sg13_hv_pmos w=4u l=0.5u
xn21l second2 inverse2 third1 vss sg13_hv_nmos w=2u l=0.5u
xp21l second2 true2 third1 vdd sg13_hv_pmos w=4u l=0.5u
xn21h second3 true2 third1 vss sg13_hv_nmos w=2u l=0.5u
xp21h second3 inverse2 third1 vdd sg13_hv_pmos w=4u l=0.5u
* level 4, code3
xn30l third0 inverse3 tap vss sg13_hv_nmos w=2u l=0.5u
xp30l third0 true3 tap vdd sg13_hv_pmos w=4u l=0.5u
xn30h third1 true3 tap vss sg13_hv_nmos w=2u l=0.5u
xp30h third1 inverse3 tap vdd sg13_hv_pmos w=4u l=0.5u
* wire loads
xwc0 third0 vss cparasitic c=5f
xwc1 third1 vss cparasitic c=5f
xwtap tap vss cparasitic c=10f
.ends snoq_tapsel
