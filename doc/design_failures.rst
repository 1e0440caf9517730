Design failures
===============

Each failure met while bringing up the transistor circuit, with its cause and fix. Figures are from
the schematic at tt unless a corner is named.

Whole circuit
-------------

Operating point of the whole circuit failed
   With en low at time zero most mirrors have no current and many gates float, so gmin and source stepping
   both failed and the transient stopped. The benches now power up from 0 V: the supply ramps over 0.5 us,
   the transient starts with ``uic`` and en rises at 2 us.

Reference buffer oscillated rail to rail in the whole circuit
   The vcm tap of the reference string sat 44 kOhm below the op-amp output and carried every transconductor
   input, both tap strings and both gain networks, so vkick swung from 0.65 V to 3.1 V. vcm now has its own
   follower, and the string tap (vcmref) only feeds that follower and the replica detector.

Filter released before the references settled
   pgood came about 0.5 us after en, while vkick and vcm were still charging C1 and C2 through the hold
   switches, so the oscillation started at half its amplitude and the amplitude loop took 90 us to recover.
   snoq_bias now gives a separate release about 12 us after pgood, and the filter and the amplitude loop
   wait for it. pgood itself still marks the beta multiplier's current.

Timestep too small at release and at enable
   With ``method=gear reltol=1e-4`` the transient stopped at the release edge, and with ``reltol=1e-3`` at
   the enable edge in about one run in five ("trouble with node vdd"). The off-state node in each op-amp
   (live) was pulled down by long devices whose gates sat on pbias, so the falling pbias coupled it 0.2 V
   below vss. Those gates now sit on vdd. The pgood comparator node carries 0.2 pF.

Enable edge stopped ngspice, and element order decided it
   ngspice stopped at the enable edge at ff_hot, code 0 ("timestep too small, trouble with node vdd",
   2.12 us), and also at tt, code 15, when the run started from an operating point. Moving an element of
   snoq_bias, a different rshunt or reltol, or a 1 mOhm supply resistor each made it pass, so the order
   only moved a knife edge. Saving every node through the edge showed the cause: the long pull-ups of
   snoq_bias (0.5u/100u) were switched at their gates by enb. When their channels formed, the quasi-static
   model returned part of the channel charge through the drain, which drove weak to 1.7 V and start to
   0.5 V below vss, forward-biasing drain junctions that the kit's OSDI models solve without limiting. The
   long devices now keep their gates at vss and are switched at the drain by short devices, and the series
   pair of long devices in the op-amp off detector became one device with its source on vss. A probe of 96
   runs (tt, ss_cold and ff_hot, codes 0 and 15, the netlists in their own order, reversed and shuffled six
   ways, each from uic and from an operating point, first 4 us) stopped 5 times in 72 before and never
   after.

Bias kick drew 3 mA after the hazard fix
   With the drain-side switch the pull-up's channel charge jumped start to 2.7 V at enable, the kick drove
   nbias to 0.83 V and the circuit drew 3 mA for 100 ns. 0.25 pF on start shares that charge, so start
   steps to about 1 V and ramps; the supply peaks at 130 uA and pgood comes 1.2 to 3.9 us after enable.

Cold drift runs took twelve times the CPU
   The drift decks started from an operating point, osc from uic. At -40 C the operating point of the
   unpowered circuit gave the sparse solver a pivot order with heavy fill-in, so every later factorisation
   took sixty times as long (708 s of factor time against 11 s, with the same iterations and timepoints).
   The drift decks now start from uic; the same cold run takes 47 s.

fo at code 0 off target
   With the plan's 15 pF and 7.5 pF the first circuit ran at 289 kHz and with 12.2 pF and 6.1 pF at 348 kHz.
   The unit transconductors' input capacitance on bp and lp and the va lag move fo, so the capacitor unit was
   chosen from these two runs.

Code segments of the damping too small, then too large
   With the damping fixed at vctl, the settled vctl was 0.99 V at code 0 and 1.10 V at code 15, so the
   segments covered about three quarters of the va lag. Widened by 1.66, code 15 needed less damping than
   the segments alone gave and the oscillation died. The segments share the damping pair's tail, so their
   effect is not additive, and their widths were set from whole-circuit runs at codes 0, 5, 10 and 15.

Amplitude ran away at code 15
   At code 15 va carries about 270 mV at the held amplitude. An overshoot of the envelope clipped va, and the
   undegenerated damping pair lost gm as the swing grew, so the amplitude rose to 317 mV and the oscillation
   later collapsed. 50 kOhm of rppd in each source of the damping pair halves that compression where Gd is
   10 uS; with it the loop recovers from a 190 mV excursion.

Amplitude loop slower and less damped than designed
   The loop was designed for 20 uS/V of damping slope. The damping pair compresses to 0.79 of its small-signal
   gm at 70 mV, and the measured slope was about 10 uS/V, so the envelope rang at about 6 kHz with 40%
   swings. The series resistor of the integrator was doubled and its capacitor halved.

Lead sized on the va node alone fell short at code 15
   The lead across the gm1 and gmb degeneration was first sized from the kamp bench with the filter's
   gm3 inputs on va (0.16 pF, residual lag -1.3 ns at tt). In the whole circuit code 15 still needed
   about 1 uS more damping than code 0, because gm3's own mirror lag acts on (1 + K) lp and grows with the
   code too. 0.19 pF covers both: the AC bench of the core at ff_hot gives a net conductance of 0.38 uS at
   code 0 and 0.08 uS at code 15 with the damping at its preset. With the stand-in wire load of the drawn
   va bus the lead became 0.25 pF.

Lead tracks R C, the va pole does not
   The va time constant is 28 to 30 ns at all three corners, because va is loaded by MOS capacitance,
   while the lead follows the rppd and MIM corners (21 to 32 ns with 0.14 pF). The residual lag at code 15
   therefore moves from -6 ns at ss_cold to +4 ns at ff_hot. The lead is centred between the two.

Damping range saturated above the preset
   The first V-to-I and pair (2u/4u, 300 kOhm) gave 2.2 to 3.7 uS over vctl = vpreset -0.5 V to +0.5 V,
   with the upper half nearly flat. The pair now runs in weak inversion (40u/2u) with 200 kOhm, and 1 uA is
   taken off the V-to-I output so the preset sits at a third of the tail range: 0 to 6.1 uS, 4.3 uS at the
   preset, 5 uS/V at tt.

Operating points of the core benches failed
   The kit's OSDI devices get no gmin, and the sources and tails of the kamp units switched off float, so
   gmin and source stepping failed and the transient operating point landed on wrong states. The AC
   benches of the core carry rshunt=1e12 on every node.

Amplitude loop settled with a long tail
   With the zero at 0.3 of a 15 kHz crossover, a 3% overshoot after release decayed with the zero's 35 us,
   and the envelope moved by more than 1% over 20 us until about 100 us after enable. The loop now crosses
   over at 20 kHz (zero 26 us).

Release delay stopped ngspice at pgood
   ss_cold, code 0 still stopped at 3.575 us ("timestep too small, trouble with node vdd") after the
   enable-edge fix, in the sign-off run and in a run that saved every node. The stop fell on the pgood
   edge. The release delay's 0.2 uA source was switched at its source, so when pgood rose its 5 fF source
   node jumped from 0.64 V to the supply. 100 fF on that node, 50 fF on pgood or pgoodb, 5 ns steps, trap
   integration or a 1 mOhm supply each let the same run pass, so the edge was again a knife edge for the
   solver. The source now sits on vdd and the switch at its drain, which feeds the 1.5 pF delay capacitor.
   The run that stopped, and 30 starts over seven corners, codes 0 and 15 and 8 mismatch samples (first
   7 us), now complete.

Timestep too small at every fast logic edge
   After the two mends above, 4 of 80 osc runs and 2 of 3 drift runs still stopped at the enable, pgood and
   release edges. reltol 1e-4, vntol 1e-6, trap integration, a 1 mOhm supply or a 100 ns enable edge each
   let the ff_hot, code 5 stop pass, and itl4 = 100 did not. We followed the ff_hot, code 5 stop (2.003 us)
   inside ngspice with a debugger, trapping the first invalid floating-point operation and dumping the
   Newton iterates. The first step after the enable breakpoint was 3.75 ns, over which en crossed the
   inverter thresholds. The kit's PSP models carry no voltage limiting, so the iterate of the enable
   inverters' outputs went to -8 V in the second iteration and to hundreds of volts after, and one PSP
   evaluation (the live detector of the out_bp follower) took the logarithm of -2.54. ngspice rejected the
   step but kept the NaN in the models' internal nodes (5959 of 6714 entries at the retry), so every smaller
   step failed as well, down to 1e-20 s. "trouble with node vdd" only names the first node in the list. The
   ss_cold, code 3 stop (the pgood NOR as senseb fell, over a 10 ns step) and the tt, code 6 stop (the hold
   gates behind release) took the same path. The enable pin, senseb and release are now slewed to about 1 us
   by 500 kOhm of rppd and 2 pF of MIM, so the gates behind them switch over several steps. Slewed to 0.2
   us, 50 ns and 0.1 us, the three runs passed but a mismatch sample (tt, code 15, sample 7) still stopped
   at release, its hold gates switching within one 10 ns step.

Op-amps held off at -40 C and 3.6 V
   At the crossing ss, 3.6 V, -40 C neither output oscillated. The off detector of snoq_opamp and
   snoq_outamp (one pbias unit against a 0.5u/100u pull-down with its gate on vdd) sat at 1.05 V, because
   at that supply and temperature the pull-down's 2.2 uA beat the 1.55 uA pbias copy. Both chains stayed
   held off, the detector read no amplitude and vctl ran to zero. tt at -40 C and 3.6 V failed the same way,
   and ff at 27 C and 3.3 V came within 0.3 V of it. Two pbias units against a 0.5u/200u pull-down keep 2.2
   times the pull-down's current at every corner, and 0.4 pF on live keeps its rising edge at 10 V/us. The
   vcm follower, whose pull-down was already a 200 um pair, also got the second pbias unit.

Extracted filter slows every run
   The first drawing had 197 MOS fingers, 288 rppd segments and 2784 capacitors, 3469 equations in the
   filter bench against 852 for the schematic. The cost follows the devices, not the capacitors, and each
   rppd segment adds about seven equations. R1 is now drawn as 4 segments of 126 um and R2 as 4 of 75 um,
   and the enable switch as one 20 um finger, so the cell extracts to 72 rppd, 170 MOS and 1089
   capacitors, 1768 equations. Side by side in one run (osc, tt, code 15, both on one core each), the
   whole circuit took 0.74 s of CPU per simulated microsecond with the extracted filter and 0.63 s with
   the schematic at 10 ns steps, 1.17 times, and 0.43 against 0.34 s at 20 ns, 1.26 times. Every bench now
   simulates the extracted cell.

Resistor ends routed across the unit
   Drawn as 5 and 3 segments, R1 and R2 each had one end at the far end of the unit, and source2 and g3
   ran up 75 um of Metal2 and Metal4. g3 went from 10.4 fF to 19.0 fF, and g3 sees R2 as well as the
   mirror diode, so the mirror delay of every filter unit grew by about 1 ns. gm3's lag acts on (1 + K) lp,
   so at ff_hot, code 15 the settled vctl rose from 1.46 V to 2.03 V, where the damping has saturated,
   and the envelope settled 169 us after enable. With even segment counts every end sits at its row,
   g3 carries 8.9 fF, and the same run settles at 50 us with vctl at 1.38 V.

Nets coupled in the drawn filter
   The first drawing ran the nbias bus beside va, which gave 27 fF between them, so the va swing coupled
   into the bias line of every gm unit. The buses now run in the order va, vcm, lp, bp, nbias, with the
   quiet vcm between va and the rest.

Starts stopped with 20 ns steps
   With the maximum step at 20 ns, 12 to 16 of 56 starts stopped with "timestep too small" in the first
   microseconds after enable. These were the fast logic edges above. Since the enable pin, senseb and
   release are slewed, the first 30 us from enable complete in all 80 starts at 20 ns and again at 25 ns,
   with the drawn filter extracted (every code at tt, ss_cold and ff_hot, and the 16 mismatch samples at
   codes 0 and 15). osc now steps at up to 20 ns, which reads fo 0.03 to 0.26% below 10 ns and moves the
   amplitude by at most 0.2 mV, THD by 0.007% and quadrature by 0.017 deg. 25 ns reads fo up to 0.44% low
   and is not used. span and drift judge fo alone and keep 10 ns.

Delayed integrator release
   Letting the integrator go 2 us after release, so that the kick settled first, shortened the tail of the
   envelope by little and was removed.

Amplitude step overshoot, three attempts
   The agc_stability row steps vref by 10% and allows 20% of overshoot.

   1. In the first circuit VCM followed vref through the string, so the step moved VCM by 140 mV and
      kicked C1 and C2: 188% at tt, code 0.
   2. VCM behind a second-order filter of two 12.5 us sections kept the resonator still, but a review run
      read 186% at tt, code 0 and 239% at ss_cold. The damping preset, the V-to-I reference, came from the
      string and jumped 117 mV with vref, while the Miller integrator carried vctl along with the slow VCM.
      The damping stepped by about 0.6 uS.
   3. The preset tap now hangs on the filtered VCM (47/56), so the reference and vctl move together and
      differ only by the 16% of the VCM ramp that the tap ratio leaves. tt reads 4.5% at code 0 and 9.1% at
      code 15, ss_cold 24.8% at code 0 and 13.7% at code 15. At ss_cold, code 0 the envelope is still
      rising when the step comes at 60 us (183 mV at 40 us, 196 mV at 60 us), because the preset sits about
      0.4 uS above the settled damping there and the loop's slow tail has not ended.

   The third attempt of the amplitude spread below (the detector against the mean of out_bp) brought
   ss_cold, code 0 to 16.6%, and the row is met at every corner: 13.3% and 1.8% at tt, 16.6% and 15.1% at
   ss_cold, 2.6% and 1.5% at ff_hot (codes 0 and 15, sign-off run).

Amplitude spread under mismatch, three attempts
   The amplitude_mismatch row holds both outputs to 170 to 230 mV in the 16-sample mismatch run.

   1. The first circuit's replica saw 44.6 mV of DC, so its offset set the amplitude: 18 to 391 mV.
   2. The detector now reads out_bp against vcm, with its replica at 2/pi of 200 mV run on both signs.
      The detector bench alone gives 1.55 mV sigma over 30 samples, but the whole circuit still spreads
      to 165.8 mV (tt, code 15, sample 10). A review of that run found 8.1 to 8.7 mV sigma on out_bp,
      5.2 to 5.6 mV referred to the replica. Two sources lie outside the detector's budget. The DC of
      out_bp spreads 50 mV sigma, which puts the crest near 300 mV, past the detector's 250 mV linear range.
      The degenerated snoq_buffer has about 11 mV of input offset. The two replica cells only average their
      offsets (1/sqrt 2).
   3. The rectifier now reads out_bp against its own mean, taken by 500 kOhm and 10 pF (5 us), so the DC of
      the output chain no longer enters the amplitude. A 10-sample run at tt, code 15 read 185.5 to 210.5
      mV, and the sign-off run 183.7 to 211.0 mV over both codes and 16 samples, met. The detector bench's
      residual rose from at most 0.68% to 0.91 to 1.47% over the three corners, which we have not traced
      yet. The vref step also changed: agcstep reads 13.3% at tt, code 0 (4.5% before) and 16.6% at
      ss_cold, code 0 (24.8% before), so the agc_stability row is now met at every corner.

Envelope tail after release, three attempts
   osc runs stop 85 to 135 us after enable (drawn filter extracted, codes 0 and 15 at the three corners),
   against about 80 us planned. The envelope is still moving 30 us after release.

   1. A preset switched with the code. On the schematic with the stand-in wires the settled damping fell
      with the code at tt and ss_cold and rose at ff_hot, and with the filter extracted the settled vctl
      at code 0 is 1.128 to 1.144 V at the three corners but 1.043 (ss_cold), 1.100 (tt) and 1.384 V
      (ff_hot) at code 15. What is left follows the passive corner: the lead is rppd times MIM, the va pole
      rppd times MOS capacitance, about 3 ns apart at the corners, times K. A code weight adds the same
      term at every corner, so none was built. Its best value would have moved the worst error from 0.77
      to 0.60 uS.
   2. A fast gear, three times the detector's gain and a third of the zero resistor for about 12 us
      after release. Its review (in the design review) found that the replica's flip mirror puts about
      0.3 pC into the integrator at each gear edge, 0.44 to 0.49 uS of damping, and that the loop's own
      mode, which decays in 13 to 16 us, keeps the envelope moving past 41 us after release at any gear
      ratio from 2 to 4 and any window from 12 to 30 us. Not built.
   3. The state of the detector at release, found by saving the inner nodes at tt, code 15. Until
      release out_bp sits 200 mV above vcm with bp at the kick, and the mean that the rectifier reads
      against was still charging (1.43 V against out_bp's 1.60 V), so one half-wave mirror was cut off and
      the detector read about half for 2 us after release. The replica's flip mirror (2u/80u PMOS) still
      read 14% low at release. vctl fell 0.27 V below the preset within 3 us and the envelope rose 8%,
      then dipped 8%. In a branch the rectifier's input and its mean were held at vcm until release, the
      flip mirror was made 2u/40u and the integrator was let go about 3 us after release, so that the
      rectifier's first periods do not reach it. The dip at release went away, and what was left of the
      envelope's excursion was the preset error alone: +2 to -4% at code 0, -19% (ss_cold) and +30%
      (ff_hot) at code 15. With the offset sink at 1.08 uA the runs stopped 60 to 125 us after enable.
      agcstep then read 38.8% (tt, code 0) and 48.5% (ss_cold, code 0), because the start had settled
      before the step and the measure no longer gained from a rising envelope, and at ff_hot, code 15 the
      start had not settled at 60 us and agcstep gave no figure. Not merged.

   The run length stays in the pending list. The loop's step response is the subject of the next note.

agcstep read against an unsettled start
   agcstep steps vref at 60 us and takes the overshoot against the mean of the eight periods before the
   step and the last eight of a 140 us run. Where the start is still moving at 60 us, or the envelope
   still creeps at 140 us, the figure depends on those two snapshots as much as on the loop. On the
   branch of attempt 3 above, with the start settled, the first peak after the step at tt, code 0 was
   225.4 mV against 200.9 mV before and about 219 to 220 mV at the end, about 28%, where the envelope
   model of the loop with both ripple poles gives 20.6% at 5 uS/V and 25.0% at 3.3 uS/V. At code 0 the
   resonator keeps a third of its energy in C2, so the envelope moves 1.5 times slower than 2 C1 alone
   gives and the loop crosses over lower. Raising the zero resistor by 1.5 with a third less Cp, or
   doubling it with 0.7 of Ci and half of Cp, made the envelope ring at about 50 kHz. Doubling Ci read
   16.1 to 27.8% at code 0 with a run that stopped once still after the step, which stopped during the
   creep and is no better a figure. Not mended yet.

stab at ss_cold ran past its time
   The merged stab bench breaks 13 loops, and each ac analysis redoes the operating point of the whole
   reference, chain and integrator network. At -40 C each of those took 80 to 160 s with the sparse
   solver, whose pivot order filled in heavily, so the bench needed about 40 minutes at ss_cold against 3
   at tt and ff_hot. KLU had failed its operating point. That failure came from the bench: the amplitude
   integrator was balanced by a DC level on the detector, and once the detector read out_bp against its
   own mean that level no longer balanced it, so the integrator ran to a rail. With both detector inputs at
   zero signal the bench balances, and with KLU for every bench stab takes under 2 minutes at each corner.

stab operating point at ss_cold with the filter extracted
   ``signoff sim signoff/snoq.toml stab --corner ss_cold`` on commit 06f830c fails every one of its 13
   operating points with KLU (direct Newton, gmin stepping, source stepping, then the transient op) and
   gives no figure after 4.9 minutes of CPU. The same bench with the filter's schematic converges by
   gmin stepping, though its direct Newton fails too (62.57 deg worst, the amp loop, in 1.6 minutes).
   We diagnosed on copies of the run deck at ss_cold with the filter extracted, running ngspice alone.

   1. The DC problem has a sound solution. Started from the schematic's operating point outside the
      filter and from a 60 us power-up transient for the 36 mirror nodes of its nine gm units (g1, g3, a1,
      a2), Newton converges directly in 2 s to the schematic's levels (nbias 0.730 V, vkick 1.469 V, vcm
      1.399 V). Either start alone still fails, so the failure lies on the path to the solution.
   2. With ideal nbias and pbias sources at those levels in place of snoq_bias, the whole bench converges
      by gmin stepping in 6 s. snoq_bias cut down to its core converges too, and adding the start-up
      branch makes it fail. snoq_bias with one reference buffer and the string fails gmin and source
      stepping, and so do the buffer and string alone while nbias is held at 0 to 0.4 V. At 0.73 V they
      converge at once.
   3. Two suspects are ruled out. The extraction gives each of the 72 rppd bodies its own node, held only
      by 1e15 Ohm to ground, and without those nodes the operating point still fails. The tap string and
      attenuator nodes that only rppd terminals join have no diagonal entry under KLU, so gmin and nodesets
      can't reach them, and a wire load on each still fails.

   Our reading, not yet proven, is that the continuation has to carry the bias through low current,
   where the nodes of every unbiased cell are held by leakage alone, which is nil at ss and -40 C. The
   gm units' self-biased mirrors and the buffers' pair sources are such nodes. The extracted filter adds
   more of them (fingers, resistor joints), and the schematic's narrow success does not survive them.
   Not mended yet.

make crossings stopped after its first corner
   signoff sim exits 1 when a row misses, and fo_code0 and fo_code15 always miss at the other code, so the
   loop ended after the osc run of ss_cold_high. It now runs every corner and exits with the combined status.

drift run too short after the slewing
   With release about 2 us later, the trim run at ss_cold, code 0 (273 kHz) found only 7 rising crossings
   in its 45 us and gave no figure. The drift runs lasted 50 us, and now run until fo is steady.

span too short at ss_cold
   Shortened to 45 us a run to save CPU, span found only 8 rising crossings at ss_cold, code 0 (275 kHz)
   and gave no figure. It ran 60 us again, and now runs until fo is steady.

Sign-off over its CPU budget
   The sign-off took 4.75 CPU-hours in CI against about 3.5, 3.7 of them in the 80 osc runs at 10 ns steps.
   osc now steps at up to 20 ns and stops once its envelope has been still over the span it measures. span
   and drift stop once two successive four-period windows agree on fo within 0.05%, which keeps fo within
   0.055% of the fixed 60 and 50 us runs. Run one after the other here with -j 3, the sign-off took 1.45
   CPU-hours against 2.37 for the benches before, with every row as it was (schematic). The CI run of commit
   e013863, with the filter extracted as well, took 1.64 CPU-hours and 12.6 minutes on 8 cores.

osc stopped on a coarse envelope
   Stopped as soon as the envelope was still, without the eight periods after, osc read the amplitude 0.26
   to 0.70 mV low and the settled figure at up to 0.71%, with the drawn filter. The deck took the envelope
   as the swing of four 5 us windows, which moves less than the envelope taken period by period, and the
   envelope still crept by 0.4 to 0.7% over 20 us when those windows first agreed within 0.5%. osc now
   reads the envelope period by period over the span that measure.py measures.

out_lp 3 to 5% below out_bp, found in the filter
   The sign-off left out_lp 3.2 to 5.4% below out_bp. We saved the filter nodes, the followers, the taps
   and the chain outputs of osc at codes 0 and 15 (drawn filter extracted, commit 06f830c). The filter
   itself gives |lp|/|bp| 2.4% below 2/sqrt(4 + k) at code 0 and 4.3% below at code 15, within 0.15% at
   tt, ss_cold and ff_hot. Read from va, K is about 0.98 at code 0 and 8.28 at code 15 against 1 and 8.5,
   and with fo the lp node carries about 5.5% more capacitance at code 15 than at code 0, which fits
   the gate-drain capacitance of the 17 gm1 inputs toward va, whose swing grows with K. The bandpass
   chain took tap 0 of the lowpass string, so no tap law could mend code 0. snoq_tapsel now has its own
   bandpass tap at 0.4404, through four switches that are always on and sized as the tree's levels, and
   tap k is sqrt((4 + k)/19) times the shortfall measured at code k with the chains below mended, so
   tap 15 stays the top. bp settles 4% higher (73 mV), since the amplitude loop holds out_bp.

Chains coupled through the shared bias lines
   The two chains' output amplifiers differed by 0.5% and 0.5 deg although they are the same cell at the
   same swing. nbias carries 0.63 mV and pbias 0.35 mV of the oscillation, and the amplifier's bias
   sources put it into gp and gn of both chains alike, 0.26 to 0.33 mV referred to the input, which
   moves the two outputs differently because they are 90 deg apart. A filter of 1.25 MOhm and 2 pF on
   the bias of the whole chain took up the follower's own tail swing (0.74 mV on the filtered nbias),
   which follows the filter node and so differs between the chains. 5 MOhm and 0.5 pF on the amplifier
   alone woke the chains 15 us after enable, the amplitude loop read their start at release, and the
   start settled at 76 us. The amplifier alone now takes its bias through 2.5 MOhm and 1 pF, which leaves
   0.03 to 0.05 mV at its input. The chains still wake later, and startup grew from 15.2 to 18.3 us
   (tt, code 0), 45.0 to 53.7 us (ss_cold, code 15) and 12.8 to 25.5 us (ff_hot, code 0). The next
   note finds that these figures measure an overshoot at the edge of the band, not the filter.

Start figure on the edge of the 10% band
   With both filters shorted until release (a release pin on snoq_outbuf), osc at tt, code 0 read a
   settle_us of 27.4 us against 18.3 us without the short. We saved the chain bias, the output DC,
   the detector's mean and vctl at tt, code 0, and without the short at ff_hot, code 0. At tt vctl
   falls about 0.2 V below the preset within 3 us of release in both versions (1.174 V to 0.943 V
   without the short), while out_bp's DC drops from the held 1.59 V to 1.40 V and the detector's mean
   follows it, and the envelope then overshoots. The peak was 9.6% above the final amplitude without
   the short and 11.8% with it, so settle_us jumps by the 9 us that the overshoot takes to come back
   inside 10%. The short only moved release about 1.5 us earlier. At ff_hot, code 0 the envelope does
   not overshoot and settle_us is 15.3 us with the filters as they are, so the 25.5 us above does not
   repeat on the present bias (commit 9c26f72). The short was not kept. The overshoot after release
   is the detector's state at release ("Envelope tail after release", attempt 3), mended as "Detector
   mean charged at the kick" says. Figures from signoff sim osc with extra saves, filter extracted.

Quadrature late at code 15, vcm ripple
   vcm carries 0.39 to 0.43 mV of the oscillation at every corner, from the signal currents of the two
   tap strings (3.7 uA from the bandpass follower) and feedback networks in the follower's output
   impedance of about 55 to 70 Ohm. The lowpass chain at code 15 puts 5.2 times vcm on its output
   against 1.9 times in the bandpass chain, and with the filter's own lag of lp (0.57 deg at code 15,
   0.17 deg early at code 0) out_lp ends 0.76 deg late at tt, code 15.

   Split against vcm (each chain's gain taken on its node minus vcm, tt, commit 2a80061), the vcm
   ripple adds 0.60 deg at code 15 and 0.27 deg at code 0, more than the 0.19 deg first estimated.
   The follower's output impedance fits 49 Ohm in series with 10.3 uH at both codes (summed chain and
   attenuator currents against vcm). The 49 Ohm part acts on the bandpass-phase currents. It would
   fit the follower's finite first-stage gain, which we have not checked on the follower alone, and
   lowering it means longer loads or more current in snoq_follower and a new stab run. The filter's
   lag of lp is in the drawn cell. We chose a deliberate lag in the bandpass chain instead, 10 kOhm
   of rppd and 74 fF of MIM ahead of the bandpass tap's switches in snoq_tapsel, about 1.5 ns. It is
   rppd times MIM like w0, so its phase at fo holds over the corners. A first size of 128 fF moved
   codes 0 and 15 by -0.30 and -0.78 deg. With 74 fF, osc at tt reads 89.72, 89.98 and 90.18 deg at
   codes 0, 7 and 15, ss_cold 89.71 and 90.17 deg and ff_hot 89.74 and 90.25 deg at codes 0 and 15,
   with the balance within 0.09% in every run (commit aaa086c, filter extracted).

Detector mean charged at the kick
   The balanced chains start later, and osc at tt, code 0 still showed the release transient of the
   envelope tail note. vctl fell from the preset to 0.949 V about 4 us after release and the envelope
   overshot to 221.5 mV (10%), because the mean that the rectifier reads out_bp against had charged to the
   held out_bp, 190 mV above where it runs. The mean is now held at vcm by a transmission gate until
   release, the part of attempt 3 that the loop needs. The same run then rises from 190 mV at release to
   201.5 mV with no overshoot and stops at 100.5 us against 110.5 us (settle_us 18.3 us both), and
   ss_cold, code 15 settles at 46.8 against 53.7 us and stops at 140.5 against 145.5 us. What is left of
   the tail is the preset error. agcstep at tt reads 14.1% (code 0) and 14.0% (code 15), ss_cold 52.0 and
   40.4%. signoff sim osc and agcstep, filter extracted, before commit of the change.

Follower node ran away on the supply ramp
   osc at ss_cold, code 13 stopped at 143 ns ("timestep too small, trouble with node vdd") in the CI run
   of commit 75f7738. With every node saved, the node between the two long pull-downs of snoq_follower's
   off state went from 1.8 to 4.7 to 8.2 V in the last three steps while vdd passed 0.6 to 0.8 V. Both
   devices are off below their threshold at -40 C, and the node had no capacitance of its own, so only
   their gates coupled it to the ramp. It now has the wire load that every other inner node has, and the
   same deck runs to its end (stop at 145.5 us). No other run stopped there, so the node was marginal
   before the new bias and chain devices changed the matrix.

Supply comparator edge and code pins stopped runs
   The CI run of commit 9e803d6 lost osc at ff_hot, codes 7 and 14, and span at ff_hot near 7.97 us with
   "timestep too small", and stab's transient operating point at ff_hot ended where no loop crossed
   over. With every node saved, supplyb fell 0.8 V in 40 ns as the comparator tripped, through the
   hysteresis switch that it drives back into the divider. It is now slewed to about 1 us like release
   (500 kOhm and 2 pF), and the same osc deck and stab at ff_hot run through (stab 60.1 deg). The same
   run lost osc at ss_cold, codes 10 and 13, at 143 ns, and a check of the first 20 us of all 32 osc
   runs at ss_cold and ff_hot with the slewed supplyb lost code 12 there. Every one had code3 high. The
   harness held the code pins at vdd from time zero, so the gates of code3's switches sat 2.7 V above a
   supply of 0.8 V. The code pins now rise with the supply, as a host on the same rail drives them, and
   the three decks run through. A part should not see its code pins above its supply either.

   The CI run of commit f3041d0 then lost osc at tt, code 2, at 11.0 us, where supplygood rose and the
   NAND behind it switched the release delay's gates within one step, the hazard of "Timestep too small
   at every fast logic edge". readyb is now slewed to about 1 us too. The first 25 us of all 48 osc
   runs at the three corners, the first 36 us at ss_cold, where release comes later, and the first 25 us
   of the 32 mismatch runs then complete.

Sign-off over its CPU budget again
   The CI run of commit 75f7738 took 3.60 CPU-hours and 27.7 minutes on 8 cores, against 1.64 and 12.6
   for commit e013863, and that of commit 9e803d6 3.87 CPU-hours with the runs lost that the note above
   tells of. Side by side over the first 60 us of osc at tt, code 7 (20 ns steps, one core
   each), the old and new circuits took 47.0 and 57.3 s, with 7658 and 8248 equations and 3157 and
   3170 time points, so each step costs 22% more with the new power-good, supply comparator, bandpass
   tap and chain bias filters. The six osc runs on the supply ramp add 1090 us of simulated time, and
   the osc runs together simulated 9870 us. We held the detector's mean at release (note above), which
   shortens the runs, and moved agcstep, span and drift to 20 ns steps, side by side with 10 ns on the
   same commit. agcstep at tt and ss_cold, codes 0 and 15, read 14.40, 13.80, 52.22 and 39.92% against
   14.11, 14.01, 52.02 and 40.41%. span read 2.0998 and 2.1092 against 2.1027 and 2.1113 (tt, ss_cold),
   fo 0.04% lower at code 0 and 0.18% at code 15. drift at ss_cold chose the same code, with a drift of
   4.129 against 4.136% and a trim error of 0.317 against 0.222%, fo 0.1% lower. The drift runs at
   ss_cold took 9 against 13 minutes of wall time.

Blocks
------

Bias stuck at zero current
   The wide device of the beta multiplier had its drain on a floating net instead of pbias. Connected to
   pbias.

pgood check failed on the supply ramp
   The bench compared pgood with 0.9 of the final vdd while the supply was still rising. It now compares with
   0.9 of v(vdd) at each point.

Reference buffer unstable, phase margin -7 degrees
   The vcm tap with 3 pF on it made a 1.3 MHz pole inside the loop. 0.8 pF from vkick to the tap and 0.5 pF
   from the tap to the feedback tap give a lead, for 57 to 61 degrees at the three corners.

Unit transconductor offset and output conductance
   With 1 um input devices, drain-induced barrier lowering between drains 0.7 V apart gave 49 nA of offset and
   0.042 uS. 3 um inputs give 11.5 nA and 0.020 uS.

va capacitance too large
   10u/4u inputs in weak inversion gave 50 fF each and about 0.37 pF on va. 7u/3u gives 27 fF and about
   0.25 pF.

Off units started from a wrong solution
   The mirror gates of units that were off floated, and the DC sweep of the kamp began from an unconverged
   point (K of 0.53 at ss_cold). A PMOS pull-up gated by on holds them.

Detector mirror ratio moved with current
   The half-wave diodes were 1 um long against 2 um outputs, which compressed the peak and gave a 2.8%
   residual. Equal lengths of 2 um.

Idle half-wave diode collapsed
   The idle side fell to about 0 V and cost C dV of charge each cycle. A replica-biased clamp holds it near its
   knee, set at 12 nA for a residual of -0.04% at tt.

Replica flip mirror at unequal drain voltages
   The two sides sat 1.2 V apart and the loop settled 0.76% high. A self-cascoded flip brought it to 0.24%.

Ripple filter ahead of the integrator
   During the hold the detector reads the kicked peak, and the filter dumped that charge into the integrator
   at release. The filter now follows the integrator, whose output is preset.

Chains mismatched by 0.67 degree
   The tap switches loaded the string nodes. Smaller first-level switches and a 20 kOhm string give 0.16
   degree at 697 kHz.

Op-amp drew 770 uA with the bias off
   With the tail off, the output PMOS gate of each op-amp floated near 2 V, so the buffers in snoq_ref drove
   into the off clamps on vkick and vcm and each output chain drove into vcm. A pull-up on that gate, enabled
   by a node that is low only while pbias sits at vdd, brings the off current to 15 nA at tt.

Slow supply ramp skipped the release delay
   On a slow ramp the delay capacitor charged before pgood, so release came with pgood at ff_hot. The
   capacitor's current source is now switched on by pgood.

Power-good tripped near the full core current at ff, 3.6 V, -40 C
   pgood compared a pbias copy with twice the current of a long PMOS with its gate at vss. That current
   grows as (vdd - Vt)^2, so at ff, 3.6 V, -40 C pgood tripped at 94% of the core current, and in 12
   mismatch samples two parts never asserted it. pgood now compares the wide branch's current, read from
   pbias, with 6/5 of the diode's current, read by an nbias unit. The wide branch sinks four times the
   diode's current near zero and the same at the operating point, so the trip is a fixed point of the
   core's own curve and no reference of its own enters. biasstart (schematic of snoq_bias, nbias swept in
   dc) gives 55.0% at tt, 56.7% at ss_cold, 55.2% at ff_hot and 49.7% at ff, 3.6 V, -40 C, and 36.1 to
   57.5% over 16 mismatch samples there. A replica of the wide branch on nbias (half of xwide on twice
   R_B) in place of the pbias reading gave 39.7% at that corner and 33.4 to 53.5% in the same samples.

Power-good read good with the core off on a slow ramp
   In the first version of the new comparison, sense sank the diode copy against a pbias copy and read
   good when low. On the ss_cold supply ramp the start pull-up, then two long devices in series, could not
   lift start below about 1.6 V, so with no current anywhere sense sat at its initial 0 V and pgood rose
   at 1.35 V with nbias at 3 mV. It fell again at 2.18 V when the kick began. Good now needs the core's
   current to pull sense up (a PMOS mirror of the diode copy against an NMOS mirror of a pbias copy), and
   the kick holds sense low. The single long pull-up is back, and it ends the kick at 14 to 32% of the
   core current, below the power-good trip at every corner run.

Supply good lagged a slow ramp
   With 500 kOhm units the divider's own rppd capacitance delayed the tap by 1.8 us, so on the 33 mV/us
   ramp supply good rose at 2.66 V against 2.55 V when vdd is swept in dc. With 250 kOhm units it rises at
   2.59 to 2.62 V on the ramp at the three corners. The rest of the lag is the comparator's, whose small
   overdrive near the threshold charges 0.5 pF slowly.

Power-good came late under the output chains' bias filters
   biasstart loaded snoq_bias with 5 pF on each bias line and gave 6.29 us at ss_cold, but in the whole
   circuit pgood came 11.15 us after the en pin there, against 10 us. Each output amplifier takes its bias
   through 2.5 MOhm into 1 pF, and charging the four capacitors drew 0.1 to 0.3 uA from nbias and pbias
   for several us after enable, against the core's 2 uA branch, so start stayed high and held pgood back.
   A lumped capacitor draws no such resistive current. biasstart now runs the whole circuit and counts
   from the en pin, and switches short the four resistors until release. pgood then comes 5.14 us after
   the pin at ss_cold, 7.04 at tt and 6.50 at ff_hot (signoff sim biasstart on commit 85924b4, filter
   extracted).

Stability operating point failed with the chains' bypass on
   With the output chains' release pin on stab's own release node, which is low in the held state, the
   operating point at tt failed (gmin and source stepping, then the transient op). The chains run
   released, so stab ties their release pin to vdd, and reads 59.25 deg at tt and 60.11 deg at ff_hot as
   before (signoff sim stab on commit 85924b4).

Output stage distortion from a short sink
   A short sink in snoq_outamp, copied from the translinear stack, matched its source better, but its
   output conductance on the swinging gate doubled H2. The sink is a long nbias unit.

Output slewed at enable
   With a separate nbias detector holding gn, gn was let go 200 ns before gp and the output slewed. Both
   holds now follow the op-amp's live node.

vcm filter capacitor raised the vcm impedance
   The follower's input pair pulls its own input through its gate capacitance. With 5 pF on the last
   filter section the vcm impedance rose 8%. 10 pF keeps it.

vcm follower rang with the vcm capacitance
   The follower's output looks inductive, and with the capacitance on vcm it had 18 degrees of margin after
   release. 2 kOhm and 20 pF across vcm are the smallest damper that keeps both states above 50 degrees.

Stability bench settled with its broken loops at a rail
   The follower loops sat at vdd at ss_cold and read a loop gain of 1e-5. Each loop node has a nodeset, and
   the bench checks every loop's DC level before the AC run.

Measurement traps
-----------------

- ``{param}`` is not expanded inside ``.control``; parameters reach the control section through bench
  sources read after ``op``.
- A failed ``meas`` keeps its old value, so every measure is checked against a sentinel before printing.
- ``deriv()`` on a DC sweep crashed ngspice (ft_polyfit); finite differences are taken from sweep points.
- ``gt`` is an operator name in ngspice and cannot name a vector.

Drift bench ran past its time
   At -40 C each whole-circuit run took about twelve times the CPU of a run at 27 C, so the serial trim
   search did not finish in 30 minutes, and the four extremes were run side by side in one folder. The
   cause is in "Cold drift runs took twelve times the CPU" above; the bench now runs one ngspice at a time.
