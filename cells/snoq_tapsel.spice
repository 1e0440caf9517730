* SNOQ tap selector
.subckt snoq_tapsel vdd vss top bottom code0 code1 code2 code3 bandpass tap
* 20 kOhm string, lengths allow for the 70 Ohm heads. The filter gives |lp|/|bp| 2.2%
* (code 0) to 4.0% (code 15) below 2/sqrt(4 + k), so tap k is sqrt((4 + k)/19) times
* that shortfall against the bandpass tap, which sits below tap 0 at 0.4404.
xs0 bottom stringbandpass vss rppd w=1u l=34.00u  ; 8.81 kOhm
xs1 stringbandpass string0 vss rppd w=1u l=0.49u  ; 0.20 kOhm
xs2 string0 string1 vss rppd w=1u l=3.92u  ; 1.08 kOhm
xs3 string1 string2 vss rppd w=1u l=3.53u  ; 0.98 kOhm
xs4 string2 string3 vss rppd w=1u l=3.24u  ; 0.90 kOhm
xs5 string3 string4 vss rppd w=1u l=3.01u  ; 0.84 kOhm
xs6 string4 string5 vss rppd w=1u l=2.82u  ; 0.80 kOhm
xs7 string5 string6 vss rppd w=1u l=2.65u  ; 0.75 kOhm
xs8 string6 string7 vss rppd w=1u l=2.54u  ; 0.72 kOhm
xs9 string7 string8 vss rppd w=1u l=2.41u  ; 0.69 kOhm
xs10 string8 string9 vss rppd w=1u l=2.31u  ; 0.66 kOhm
xs11 string9 string10 vss rppd w=1u l=2.22u  ; 0.64 kOhm
xs12 string10 string11 vss rppd w=1u l=2.14u  ; 0.62 kOhm
xs13 string11 string12 vss rppd w=1u l=2.07u  ; 0.60 kOhm
xs14 string12 string13 vss rppd w=1u l=2.00u  ; 0.58 kOhm
xs15 string13 string14 vss rppd w=1u l=1.95u  ; 0.57 kOhm
xs16 string14 top vss rppd w=1u l=1.89u  ; 0.56 kOhm
* equalisers to 0.25 of the string, taps within 150 Ohm of it need none
xe3 string3 equal3 vss rppd w=1u l=0.48u  ; 0.19 kOhm
xe4 string4 equal4 vss rppd w=1u l=1.26u  ; 0.39 kOhm
xe5 string5 equal5 vss rppd w=1u l=2.25u  ; 0.65 kOhm
xe6 string6 equal6 vss rppd w=1u l=3.41u  ; 0.95 kOhm
xe7 string7 equal7 vss rppd w=1u l=4.74u  ; 1.29 kOhm
xe8 string8 equal8 vss rppd w=1u l=6.19u  ; 1.66 kOhm
xe9 string9 equal9 vss rppd w=1u l=7.77u  ; 2.07 kOhm
xe10 string10 equal10 vss rppd w=1u l=9.45u  ; 2.50 kOhm
xe11 string11 equal11 vss rppd w=1u l=11.23u  ; 2.96 kOhm
xe12 string12 equal12 vss rppd w=1u l=13.10u  ; 3.44 kOhm
xe13 string13 equal13 vss rppd w=1u l=15.05u  ; 3.94 kOhm
xe14 string14 equal14 vss rppd w=1u l=17.09u  ; 4.46 kOhm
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
xn30l third0 inverse3 tree vss sg13_hv_nmos w=2u l=0.5u
xp30l third0 true3 tree vdd sg13_hv_pmos w=4u l=0.5u
xn30h third1 true3 tree vss sg13_hv_nmos w=2u l=0.5u
xp30h third1 inverse3 tree vdd sg13_hv_pmos w=4u l=0.5u
* bandpass select
xibb inversebandpass bandpass vdd vdd sg13_hv_pmos w=1u l=0.5u
xnbb inversebandpass bandpass vss vss sg13_hv_nmos w=1u l=0.5u
xitb truebandpass inversebandpass vdd vdd sg13_hv_pmos w=2u l=0.5u
xntb truebandpass inversebandpass vss vss sg13_hv_nmos w=2u l=0.5u
* The bandpass tap passes four switches that are always on, sized as the tree's
* levels, so both chains see the same source resistance over the corners.
* Ahead of them sits a deliberate lag of about 1.5 ns. The filter's lp lags its ideal
* more as the code rises (0.17 deg early at code 0, 0.57 deg late at code 15), and a
* fixed lag in the bandpass chain grows with fo, so it centres codes 0 and 15 about
* 90 deg. It is rppd times MIM, like w0, so its phase at fo holds over the corners.
xlagr stringbandpass lag vss rppd w=1u l=38.64u ; 10.0 kOhm, 14.9 kOhm with the string
xlagc lag vss cap_cmim w=7u l=7u ; 74 fF, 0.128 pF moved codes 0 and 15 by -0.30 and -0.78 deg
xnr0 lag vdd replica0 vss sg13_hv_nmos w=1u l=0.5u
xpr0 lag vss replica0 vdd sg13_hv_pmos w=2u l=0.5u
xnr1 replica0 vdd replica1 vss sg13_hv_nmos w=2u l=0.5u
xpr1 replica0 vss replica1 vdd sg13_hv_pmos w=4u l=0.5u
xnr2 replica1 vdd replica2 vss sg13_hv_nmos w=2u l=0.5u
xpr2 replica1 vss replica2 vdd sg13_hv_pmos w=4u l=0.5u
xnr3 replica2 vdd replica3 vss sg13_hv_nmos w=2u l=0.5u
xpr3 replica2 vss replica3 vdd sg13_hv_pmos w=4u l=0.5u
* level 5, tree or bandpass tap
xn40l tree inversebandpass tap vss sg13_hv_nmos w=2u l=0.5u
xp40l tree truebandpass tap vdd sg13_hv_pmos w=4u l=0.5u
xn40h replica3 truebandpass tap vss sg13_hv_nmos w=2u l=0.5u
xp40h replica3 inversebandpass tap vdd sg13_hv_pmos w=4u l=0.5u
* wire loads
xwc0 third0 vss cparasitic c=5f
xwc1 third1 vss cparasitic c=5f
xwtree tree vss cparasitic c=5f
xwreplica replica3 vss cparasitic c=5f
xwtap tap vss cparasitic c=10f
.ends snoq_tapsel
