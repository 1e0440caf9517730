snoq_opamp loop gain in each of its four uses
.param vdd=3.3
vsup supply 0 {vdd}
rsup supply vdd 1
xbias vdd 0 vdd nbias pbias pgood release snoq_bias
vcm vcm 0 1.4
vhost host 0 1.2
rhost host vref 10k

* Each loop is broken by 1 kH and driven through 1 F from its own source, one source at a time.

* reference buffer, the network of snoq_ref
xref vdd 0 vref refin refkick nbias pbias snoq_opamp
xrkick refkick refpk 0 rppd w=0.5u l=30.93u b=0
xrpk refpk refcmref 0 rppd w=0.5u l=26.9u b=1
xrcm refcmref reffb 0 rppd w=0.5u l=30u b=7
xrhigh reffb refpre 0 rppd w=0.5u l=30u b=11
xrlow refpre 0 0 rppd w=0.5u l=30u b=35
xrleadkick refkick refcmref cap_cmim w=23.1u l=23.1u
xrleadcm refcmref reffb cap_cmim w=18.3u l=18.3u
xrwfb reffb 0 cparasitic c=10f
xrwpre refpre 0 cparasitic c=10f
* the vcm follower on the tap, closed, and the replica gates on vcmref and vpk
xrfollow vdd 0 refcmref refvcm refvcm nbias pbias snoq_opamp
crvcm refvcm 0 2p
xrvcmload vdd 0 refvcm vcm snoq_vcmload
xrwcmref refcmref 0 cparasitic c=20f
xrwpk refpk 0 cparasitic c=20f
xrwkick refkick 0 cparasitic c=20f
lref reffb refin 1k
cref refin refinj 1
vref refinj 0 dc 0 ac 0

* vcm follower, its load is the vcm net of the whole circuit
xfol vdd 0 vcm folin folout nbias pbias snoq_opamp
cfol folout 0 2p
xfolload vdd 0 folout vcm snoq_vcmload
lfol folout folin 1k
cfolin folin folinj 1
vfol folinj 0 dc 0 ac 0

* output amplifier of snoq_outbuf, its network and the electrode
xout vdd 0 vcm outin outdrive nbias pbias snoq_opamp
xor1 outdrive outfb 0 rppd w=1u l=406.9u
xor2 outfb vcm 0 rppd w=1u l=77.58u
xocc outdrive outfb cap_cmim w=14.1u l=14.1u
xoiso outdrive outpad 0 rppd w=4u l=15.3u
xowdrive outdrive 0 cparasitic c=10f
xowfb outfb 0 cparasitic c=5f
cpad outpad 0 2p
relec outpad outelec 100
celec outelec 0 10p
* coupling to the other output, taken to ground
cmutual outpad 0 0.5p
lout outfb outin 1k
cout outin outinj 1
vout outinj 0 dc 0 ac 0

* input follower of snoq_outbuf, with the tap string and the closed output amplifier behind it
xin vdd 0 vcm inin infol nbias pbias snoq_opamp
xinsel vdd 0 infol vcm 0 0 0 0 intap snoq_tapsel
xinwfol infol 0 cparasitic c=10f
xinamp vdd 0 intap infb indrive nbias pbias snoq_opamp
xinr1 indrive infb 0 rppd w=1u l=406.9u
xinr2 infb vcm 0 rppd w=1u l=77.58u
xincc indrive infb cap_cmim w=14.1u l=14.1u
xiniso indrive inpad 0 rppd w=4u l=15.3u
cinpad inpad 0 2p
rinelec inpad inelec 100
cinelec inelec 0 10p
lin infol inin 1k
cin inin ininj 1
vin ininj 0 dc 0 ac 0

* The resistive part of the vcm load, both output chains: the two tap strings to the
* followers and the two gain resistors to the feedback taps, all near vcm in the loop.
.subckt snoq_vcmload vdd vss vcm chain
xsellp vdd vss chain vcm vss vss vss vss taplp snoq_tapsel
xselbp vdd vss chain vcm vss vss vss vss tapbp snoq_tapsel
xr2lp chain vcm vss rppd w=1u l=77.58u
xr2bp chain vcm vss rppd w=1u l=77.58u
.ends

* the operating point can settle with the broken loops at a rail without these
.nodeset v(refin)=1.2 v(reffb)=1.2 v(refkick)=1.48 v(refvcm)=1.4 v(folin)=1.4 v(folout)=1.4
.nodeset v(outin)=1.4 v(outfb)=1.4 v(outdrive)=1.4 v(inin)=1.4 v(infol)=1.4 v(indrive)=1.4

.control
set num_threads=1
op
let nb = v(nbias)
echo "nbias at op $&nb"
let dcerror = abs(v(reffb)-1.2) + abs(v(folout)-1.4) + abs(v(outdrive)-1.4) + abs(v(infol)-1.4)
if dcerror > 0.1
  echo "error: a loop settled away from its level"
  quit 1
end
foreach loop ref fol out in
  alter v$loop ac = 1
  ac dec 50 1k 1g
  alter v$loop ac = 0
end
* ac1 reference buffer, ac2 vcm follower, ac3 output amplifier, ac4 input follower
let failed = 0
let tref = -ac1.v(reffb)/ac1.v(refin)
let tfol = -ac2.v(folout)/ac2.v(folin)
let tout = -ac3.v(outfb)/ac3.v(outin)
let tin = -ac4.v(infol)/ac4.v(inin)
setplot ac4
foreach loop tref tfol tout tin
  let m = mag($loop)
  let ph = 180/pi*cph($loop)
  let fc = -1
  let g0 = 0
  let ph0 = 1000
  let phc = 1000
  let mlate = 1000
  meas ac g0 find m at=1k
  meas ac ph0 find ph at=1k
  meas ac fc when m=1 fall=1
  if fc > 0
    meas ac phc find ph at=$&fc
    let after = fc*1.05
    meas ac mlate max m from=$&after to=1g
  end
  if g0 < 1 or fc < 0 or phc > 360 or mlate >= 1 or abs(ph0) > 10
    echo "error: $loop crossover not measured or not single"
    let failed = 1
  else
    let pm = 180 + phc
    let fcm = fc/1e6
    echo "crossover_mhz = $&fcm"
    echo "pm_deg = $&pm"
  end
end
if failed > 0
  quit 1
end
quit 0
.endc
.end
