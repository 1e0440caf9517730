snoq loop gain of every feedback amplifier, each from cells/ and broken in the bench
.include $ROOT/cells/snoq_outbuf.spice
vsup supply 0 {vdd}
rsup supply vdd 1
ven ensource 0 {vdd}
ren ensource en 1k
* release low holds the vcm filter, high releases it
vrelease releasesource 0 0
rrelease releasesource release 1k
vhost host 0 1.2
rhost host vref 10k
xbias vdd 0 en vref nbias pbias pgood biasrelease snoq_bias

* The cells of snoq_ref, connected as in snoq_ref.spice. The loops meet through the vcm
* loads, so each is broken by 1 GH and driven through 1 F from its own source only while
* it is measured, and closed by 1 pH the rest of the time.
xbuffer vdd 0 en vref refbreak vpk nbias snoq_buffer
xstring vdd 0 en vpk kicktap vcmref feedback vcm presettap snoq_string
lbreakref feedback refbreak 1p
cbreakref refbreak refinject 1e-18
vinjectref refinject 0 dc 0 ac 0

xkickbuffer vdd 0 en kicktap kickbreak vkick nbias snoq_buffer
lbreakkick vkick kickbreak 1p
cbreakkick kickbreak kickinject 1e-18
vinjectkick kickinject 0 dc 0 ac 0

xpresetbuffer vdd 0 en presettap presetbreak vpreset nbias snoq_buffer
lbreakpreset vpreset presetbreak 1p
cbreakpreset presetbreak presetinject 1e-18
vinjectpreset presetinject 0 dc 0 ac 0

xfilterbuffer vdd 0 en vcmref filterbreak filterin nbias snoq_buffer
xfilter vdd 0 en release filterin filtered vcm snoq_vcmfilter
lbreakfilter filterin filterbreak 1p
cbreakfilter filterbreak filterinject 1e-18
vinjectfilter filterinject 0 dc 0 ac 0

xfollow vdd 0 filtered followbreak vcm nbias pbias snoq_follower
lbreakfollow vcm followbreak 1p
cbreakfollow followbreak followinject 1e-18
vinjectfollow followinject 0 dc 0 ac 0

* The rest of the circuit as load. The oscillator is broken at va and at the chain inputs,
* which sit on a quiet source at the filter level. The K amplifier is not here: with it the
* operating point fails at ss, 2.7 V (gmin and source stepping, then a transient op). Its 21
* gates on vcm measured 0.63 to 0.92 pF from 1 to 30 MHz at tt and ss_cold, and this 1 pF
* moved every margin here as the cell itself did at tt, within 1.4 degrees.
vsignal signal 0 1.4
ckamp vcm 0 1p
* Filter and AGC stay held. Released without the oscillator, the filter's integrators
* leave an operating point that Newton misses at ss_cold, and the AGC runs into a rail.
* Held, they load vcm, vkick and vpreset more than the running circuit does.
xfilt vdd 0 signal lp bp vcm vkick 0 nbias pbias snoq_filter
xatten bp bpa vcm 0 snoq_atten
xagc vdd 0 en 0 out_bp vpk vcmref vcm vpreset nbias pbias vctl snoq_agc
xdamp vdd 0 bp vcm vctl vpreset nbias pbias snoq_damp
* the chains released, as they run
xoutlp vdd 0 signal vdd vdd vdd vdd 0 vcm vdd nbias pbias out_lp snoq_outbuf
xoutbp vdd 0 signal 0 0 0 0 vdd vcm vdd nbias pbias out_bp snoq_outbuf
* electrodes
cpadlp out_lp 0 2p
relp out_lp elp 100
celp elp 0 10p
cpadbp out_bp 0 2p
rebp out_bp ebp 100
cebp ebp 0 10p
cmutual out_lp out_bp 0.5p

.nodeset v(refbreak)=1.2 v(feedback)=1.2 v(vpk)=1.527 v(kicktap)=1.47 v(vkick)=1.47
.nodeset v(presettap)=1.175 v(vpreset)=1.175 v(filterin)=1.4 v(filtered)=1.4 v(vcm)=1.4


* output chain on the bandpass tap: the output amplifier and the input follower, on a quiet vcm
vcmchain vcmchain 0 1.4
* Each loop is broken at the inverting gate by 1 kH and driven through 1 F from its own source.

* output amplifier, the tap at vcmchain, the electrode on its output
xamp vdd 0 vcmchain ampin ampdrive nbias pbias snoq_outamp
xampfeedback 0 ampdrive ampfeedback vcmchain amppad snoq_outfeedback
campad amppad 0 2p
rampelectrode amppad ampelectrode 100
campelectrode ampelectrode 0 10p
* coupling to the other output, taken to ground
campmutual amppad 0 0.5p
lamp ampfeedback ampin 1k
campin ampin ampinject 1
vamp ampinject 0 dc 0 ac 0

* input follower with the tap string and the closed output amplifier behind it
xfol vdd 0 vcmchain folin folout nbias pbias snoq_opamp
xfolsel vdd 0 folout vcmchain 0 0 0 0 vdd foltap snoq_tapsel
xfolwire folout 0 cparasitic c=10f ; the follower wire of snoq_outbuf
xfolamp vdd 0 foltap folfeedback foldrive nbias pbias snoq_outamp
xfolfeedback 0 foldrive folfeedback vcmchain folpad snoq_outfeedback
cfolpad folpad 0 2p
rfolelectrode folpad folelectrode 100
cfolelectrode folelectrode 0 10p
cfolmutual folpad 0 0.5p
lfol folout folin 1k
cfolin folin folinject 1
vfol folinject 0 dc 0 ac 0

.nodeset v(ampin)=1.4 v(ampfeedback)=1.4 v(ampdrive)=1.4 v(folin)=1.4 v(folout)=1.4 v(foldrive)=1.4


* amplitude integrator on its detector, on a quiet vcm
vcmagc vcmagc 0 1.4
vcmrefagc vcmrefagc 0 1.4
* Detector and replica on their sum node, both at zero signal so they balance. The detector
* reads out_bp against its own mean, so a DC level no longer stands in for the sine.
xdetector vdd 0 vcmagc vcmagc vcmrefagc vcmrefagc nbias pbias 0 vdd integsum integsum snoq_agc_detector
xloop 0 integout integsum integzero vctl snoq_loopfilter
* The integrator has no DC feedback; 100 MOhm sets the operating point and sits at 9 Hz.
rdc integout integsum 100meg
xintegrator vdd 0 vcmagc integin integout pbias snoq_integrator
lintegrator integsum integin 1k
cintegrator integin integinject 1
vintegrator integinject 0 dc 0 ac 0
.nodeset v(integout)=1.2 v(integsum)=1.4 v(integin)=1.4

.control
set num_threads=1
set returns = ( feedback vkick vpreset filterin vcm )
set states = ( held released )
set failed = 0
foreach released 0 1
  if $released = 1
    alter vrelease dc = $supplyvoltage
  end
  destroy all
  op
  * A failed op leaves empty vectors, and every ac after it would try again for minutes.
  if length(v(supply)) > 0
    let supplyvalue = v(supply)
  else
    echo "error: no operating point"
    quit 1
  end
  set supplyvoltage = "$&supplyvalue"
  let stateindex = $released + 1
  set state = $states[$&stateindex]
  let dcerror = abs(v(feedback)-1.2) + abs(v(vkick)-1.47) + abs(v(vpreset)-1.175) + abs(v(filterin)-1.4) + abs(v(vcm)-1.4)
  if dcerror > 0.1
    echo "error: a loop settled away from its level, $state"
    quit 1
  end
  set index = 1
  foreach loop ref kick preset filter follow
    alter lbreak$loop = 1g
    alter cbreak$loop = 1
    alter vinject$loop ac = 1
    ac dec 50 1 1g
    alter vinject$loop ac = 0
    alter lbreak$loop = 1p
    alter cbreak$loop = 1e-18
    let t = -v($returns[$index])/v({$loop}break)
    let nextindex = $index + 1
    set index = "$&nextindex"
    let m = mag(t)
    let ph = 180/pi*cph(t)
    let fc = -1
    let g0 = 0
    let ph0 = 1000
    let phc = 1000
    let phlow = -1000
    let mlate = 1000
    meas ac g0 find m at=1
    meas ac ph0 find ph at=1
    meas ac fc when m=1 fall=1
    if fc > 0
      meas ac phc find ph at=$&fc
      meas ac phlow min ph from=1 to=$&fc
      let after = fc*1.05
      meas ac mlate max m from=$&after to=1g
    end
    * a phase that reaches -180 below the crossover is conditional stability, not margin
    if g0 < 1 or fc < 0 or phc > 0 or phlow <= -180 or mlate >= 1 or abs(ph0) > 10
      echo "error: $loop loop, $state, crossover not measured, not single or conditional"
      set failed = 1
    else
      let pm = 180 + phc
      let fcm = fc/1e6
      echo "$loop loop, $state"
      echo "crossover_mhz = $&fcm"
      echo "pm_deg = $&pm"
    end
  end
end
* output chain and integrator, always broken
destroy all
op
if length(v(ampdrive)) > 0
  let ampdrivevalue = v(ampdrive)
else
  echo "error: no operating point of the chains and integrator"
  quit 1
end
let dcerror = abs(v(ampdrive)-1.4) + abs(v(folout)-1.4) + abs(v(foldrive)-1.4) + abs(v(integsum)-1.4)
if dcerror > 0.1
  echo "error: a chain or integrator loop settled away from its level"
  quit 1
end
set returns = ( ampfeedback folout integsum )
set inputs = ( ampin folin integin )
set index = 1
foreach loop amp fol integrator
  alter v$loop ac = 1
  ac dec 50 10 1g
  alter v$loop ac = 0
  let t = -v($returns[$index])/v($inputs[$index])
  let nextindex = $index + 1
  set index = "$&nextindex"
  let m = mag(t)
  let ph = 180/pi*cph(t)
  let fc = -1
  let phc = 1000
  let mlate = 1000
  meas ac fc when m=1 fall=1
  if fc > 0
    meas ac phc find ph at=$&fc
    let after = fc*1.05
    meas ac mlate max m from=$&after to=1g
  end
  if fc < 0 or phc > 0 or mlate >= 1
    echo "error: $loop loop crossover not measured or not single"
    set failed = 1
  else
    let pm = 180 + phc
    let fcm = fc/1e6
    echo "$loop loop"
    echo "crossover_mhz = $&fcm"
    echo "pm_deg = $&pm"
  end
end
if $failed > 0
  quit 1
end
quit 0
.endc
.end
