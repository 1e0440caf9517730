Design review
=============

The plan was reviewed before design began (findings 1 to 8), read again against the specification (9 and
10), and read a third time after the first circuit (11 to 20). The changes made beyond the revised plan
were read by one more reviewer, whose failing cases are 21 to 28, and the second circuit was read again (29
to 36). Finding 37 came from a whole-circuit run of the start. The table keeps each finding with its
failing case, its severity, the fix and the test or run that covers it, failures too. A proposed fast gear
was reviewed on its own, and its failing cases follow the table.

"Sign-off" means the run of ``make test`` on the committed tree that the README names, in which every
bench simulates the drawn filter extracted (capacitance only) and every other block as its schematic.
Sign-off figures from before that change (commit 6e90bba and earlier) say schematic. "Review" means
``make review`` (detector, lag, excess, damp, outbuf, thd and stab at tt, ss_cold and ff_hot) and
"crossings" means ``make crossings``. Those use ``signoff sim`` and were run once, outside CI, crossings on
commit 6e90bba and the review benches on a921a1b and again on 3b789f1, all with the filter's schematic.
Findings 21 to 28 rest on the reviewer's runs of a921a1b.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 20 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - 1
     - A one-device peak detector reads a sine about 52 mV short of its DC replica at tt (43 to 59 mV over
       temperature), so bp would settle near 161 mV and both outputs near 320 mV.
     - blocks amplitude
     - Full-wave current-mode rectifier, the same cell as the replica (snoq_agc_rectifier), now reading
       out_bp against its own mean with the replica at 2/pi of 200 mV.
     - Detector bench on this tree, sine against its DC replica: residual 1.12% (tt), 0.91% (ss_cold) and
       1.47% (ff_hot) at 320 kHz, 0.94 to 1.24% at 697 kHz, within 3% (0.27 to 0.68% against vcm before).
       Sign-off row amplitude, filter extracted: 189.3 to 202.0 mV, met.
   * - 2
     - Released at zero damping, the envelope overshoots to 2.7 times its target and settles 118 to 165 us
       after enable.
     - blocks startup
     - C1 kicked to vkick, C2 held at vcm and vctl preset until release, which comes about 12 us after
       pgood.
     - Sign-off row startup, filter extracted: 12.8 to 49.0 us at codes 0 and 15, met.
   * - 3
     - The va lag takes 0.38 to 0.43 gm4 of damping range at code 15, more than the continuous range.
     - blocks amplitude and THD at ff_hot
     - Superseded by finding 14. The lag is cancelled by a lead in every gm1 and gmb unit, and the code
       segments are gone.
     - Review, excess bench (AC of the core with the damping at its preset): net conductance -1.77 to
       2.86 uS at tt and 0.60 to 2.02 uS at ff_hot over the codes. The ss_cold point did not run (its
       operating point fails, as noted in the bench). Sign-off amplitude at code 15, ff_hot, filter
       extracted: 189.3 to 200.2 mV.
   * - 4
     - gm2 carries the whole va swing. At ss_cold and code 15 it compresses 11%, moving fo(15) and adding
       HD3.
     - blocks THD and fo at code 15
     - bp held at 70 mV, the admittance halved, every unit degenerated in rppd with its peak current at most
       40% of its tail.
     - The kamp bench was not rerun on this circuit. Sign-off at code 15, filter extracted: THD 0.100%
       (ss_cold), 0.152% (tt) and 0.198% (ff_hot), fo 690.3 kHz at tt, met.
   * - 5
     - The two output chains see different tap source resistances (0 and 0.248 R), 0.62 degree at 697 kHz
       with a 100 kOhm string.
     - costs quadrature margin
     - 20 kOhm string with equalising rppd in the short paths.
     - Review, outbuf bench: tap source 12.3 to 12.4 kOhm over the codes at tt. Sign-off quadrature, filter
       extracted, 89.91 to 91.04 deg, quadrature_mismatch 89.80 to 91.23 deg, met.
   * - 6
     - With the zero at the crossover the type-2 amplitude loop overshoots 35% on a 10% reference step.
     - blocks agc_stability
     - Zero at 0.3 of the crossover (series rppd and MIM in snoq_loopfilter).
     - Sign-off row agc_stability: see finding 10.
   * - 7
     - Before release, gm4 ramps lp from the kicked bp at 0.1 V/us, and at code 15 the oscillation starts at
       224 mV.
     - blocks startup at code 15
     - C2 held at vcm with C1 and vctl until release.
     - Sign-off row startup at code 15, filter extracted: 15.9 to 49.0 us. The start waveform (doc/start.png) comes from
       ``make review-start`` on the first circuit and was not redrawn.
   * - 8
     - The 60 s per-run CPU budget fails, and CI would take 10 to 24 minutes on 8 cores.
     - minor
     - A time-out for each bench, benches start from the preset.
     - See finding 19.
   * - 9
     - The replica gets only 44.6 mV of DC, so its offset adds straight to the reference, and no row checks
       the amplitude under mismatch.
     - can miss amplitude on many parts
     - Detector on out_bp, replica at 127 mV DC run on both signs, combined offset budget 3 mV sigma. The
       project's rows amplitude_mismatch and detector_offset hold both.
     - Sign-off detector_offset 1.54 mV sigma over 30 samples. Sign-off amplitude_mismatch, filter extracted,
       184.7 to 210.2 mV over 16 samples at codes 0 and 15, met after the third attempt (finding 27).
   * - 10
     - A 10% vref step also moves VCM by 140 mV, which kicks the resonator.
     - blocks agc_stability
     - VCM behind a second-order rppd-MIM filter on its own buffer, shorted until release, and the damping
       preset taken from the filtered VCM.
     - Sign-off agcstep of commit 6e90bba (schematic, step at 60 us): 13.3% and 1.8% at tt, 16.6% and 15.1%
       at ss_cold, 2.6% and 1.5% at ff_hot, met. With the filter extracted and the step at 100 us, after the
       start has settled: 31.0 and 12.9% (tt), 36.5 and 51.9% (ss_cold), 10.3 and 2.4% (ff_hot), open
       (finding 32).
   * - 11
     - The envelope at code 15 rings and has not settled when osc measures it.
     - blocks startup and amplitude
     - Damping tail a linear V-to-I, pair degenerated in rppd. osc runs until the envelope has settled and
       prints its change over the last 20 us, held by the project's rows settled and settled_mismatch.
     - Sign-off, filter extracted: settled 0.21 to 0.58% at every code and corner, settled_mismatch 0.25 to
       0.59%, both under 1%. Every osc run completes (finding 13).
   * - 12
     - The output amplifier makes the distortion at code 15 (0.84% at its output, H2 0.74%).
     - blocks thd_stretch
     - Class-AB output in snoq_outamp.
     - Review, thd bench, 200 mV at 697 kHz through the whole chain into the electrode: 0.048% (tt),
       0.106% (ss_cold) and 0.031% (ff_hot), so the chain adds less than 0.2%. Sign-off thd at code 15, filter
       extracted: 0.100 to 0.198%, thd_stretch met.
   * - 13
     - ngspice stops at the enable edge, and whether it does depends on the order of elements.
     - blocks every row at ff_hot
     - Two local causes mended first (the long pull-ups of snoq_bias, the release delay's source). The
       common cause, found with a debugger: the PSP models have no limiting, so where a gate switched
       inside one time step the Newton iterate left the model's range, made a NaN, and ngspice kept it in
       the internal nodes through every retry. The enable pin, senseb and release are slewed to about 1 us.
     - Sign-off, filter extracted: all 80 osc runs and the span and drift runs complete at 20 ns steps. The three runs that had stopped
       (ff_hot code 5, ss_cold code 3, tt code 6) and a 7-sample run that had stopped at sample 7 complete
       on their own.
   * - 14
     - The weak-inversion damping segments do not track the va lag.
     - blocks amplitude
     - Lead of 0.25 pF across the degeneration of every gm1 and gmb unit (snoq_kunit), A_BP = 0.7, no
       segments.
     - Sign-off, filter extracted: amplitude 189.3 to 202.0 mV at every code and corner, met. Settled vctl
       against the preset 1.175 V, see findings 22 and 28.
   * - 15
     - The VCM filter capacitor sits inside the reference loop while bypassed.
     - blocks stability and startup
     - The filter hangs on its own buffer of vcmref.
     - Sign-off stab, held and released, filter extracted: worst margin 57.6 deg (tt) and 58.4 deg (ff_hot).
       At ss_cold the operating point fails with the extracted cell, and with the filter's schematic the
       bench gives 62.6 deg there (pending).
   * - 16
     - A first-order VCM filter still kicks the resonator.
     - blocks agc_stability
     - Two sections of 12.5 us, shorted until release.
     - agcstep, see finding 10.
   * - 17
     - With the lag cancelled no damping is left in reserve.
     - blocks amplitude and startup
     - A_BP = 0.7, settled damping at least 1.5 uS plus its code spread.
     - Every osc run that finished oscillates and holds its amplitude. The reserve itself misses at ss_cold,
       code 15 (finding 28).
   * - 18
     - One preset cannot cover the damping spread.
     - blocks startup
     - Gd following 1/R_B, preset within 0.2 uS of the settled damping.
     - Review, damp bench: 4.32 uS at the preset at tt, 3.94 uS at ss_cold and 4.74 uS at ff_hot, slope
       5.1, 6.2 and 3.9 uS/V. The preset is 0.35 to 1.38 uS off (finding 22), but startup is met.
   * - 19
     - CI time is over its budget, cold runs are slow, drift runs four ngspice in one folder.
     - CI time
     - Cold drift runs start from uic, osc stops once settled, drift runs one ngspice at a time.
     - The CI wall time and CPU hours are in the README. The CPU is still over 3.5 hours (pending). With osc at
       20 ns steps and the runs that stop once settled or steady, a sign-off run here took 1.45 CPU-hours
       against 2.37 before. Every bench now runs KLU, which takes stab at ss_cold from about 40 minutes to
       under 2 (failure notes).
   * - 20
     - stab judges copies of the circuit.
     - a row can pass on a false circuit
     - stab takes every amplifier from cells/, its loops broken in the bench, the vcm follower held and
       released.
     - Sign-off row stability, with KLU and the filter extracted: 59.2 deg (tt) and 60.1 deg (ff_hot) worst
       over 13 loops in the CI run of commit 85924b4. No figure at ss_cold, where the operating point fails
       and the bench now stops (pending, failure notes).
   * - 21
     - pgood at ff, -40 C, 3.6 V: the weak reference grows with (vdd - Vt)^2, so the comparison trips at 94%
       of the core current. In 12 mismatch samples two never assert pgood and one asserts after 22.4 us.
     - dead parts at a corner no row runs
     - pgood compares the wide branch's current (read from pbias) with 6/5 of the diode's (an nbias unit).
       The wide branch sinks four times the diode's current near zero and the same at the operating point,
       so the trip is a fixed point of the core's own curve, near half the settled current at any supply.
     - Sign-off rows pgood_trip and pgood_trip_ff_cold (bias, snoq_bias alone) and bias_startup_ff_cold
       (biasstart, whole circuit): trip 55.0% (tt), 56.7% (ss_cold), 55.2% (ff_hot), and at ff, 3.6 V,
       -40 C over 16 mismatch samples 35.6 to 57.3% with power-good 5.71 to 6.48 us after the en pin (CI
       run of commit 85924b4), met.
   * - 22
     - The preset misses the settled damping by 0.35 to 1.38 uS over codes and corners, and by up to
       2.35 uS in the mismatch run.
     - plan, start-up margin
     - The lead was kept at 0.25 pF, which leaves the settled damping at code 0 equal at the three corners
       within 0.25 uS with the filter extracted. No code weight was built, since what is left at code 15
       follows the passive corner (finding 34).
     - Sign-off with the filter extracted: preset 0.28 to 0.64 uS above the settled damping at tt, 0.41 to
       1.16 uS at ss_cold, 0.16 above to 0.58 uS below at ff_hot. startup met, at most 49.0 us.
       Pending (damping_preset).
   * - 23
     - The settled vctl sits 16.5% into its range at ss_cold, code 15, against 25% planned.
     - plan, loop range
     - Not mended. Recentring the V-to-I by halving its upper source stopped osc at release, and with the
       sink changed as well stab's released operating point failed at ss_cold (failure notes).
     - Sign-off with the filter extracted: settled vctl 1.04 to 1.37 V, at ff_hot, code 15 0.20 V above
       the preset where the damping slope has halved. Pending (damping_range).
   * - 24
     - The damping slope at the settled points is 4.0 to 10.4 uS/V, so the crossover spreads 2.1:1 (2.9:1
       with mismatch).
     - plan, loop crossover
     - Not mended.
     - Sign-off with the filter extracted: 2.9 to 8.7 uS/V at the settled points, 3:1. Pending
       (loop_crossover). agc_stability is the row it shows in (finding 32).
   * - 25
     - vctl carries 42 to 47 mV of detector ripple at code 0, which moves Gd by 2.4 to 4.0%.
     - plan, ripple under 2%
     - Not mended yet. A second ripple pole.
     - Not run again. Pending (detector_ripple). THD is met.
   * - 26
     - The agcstep run read 186 to 239% on the tree before the preset moved onto the filtered VCM.
     - blocks agc_stability
     - Preset tap from the filtered VCM.
     - See finding 10.
   * - 27
     - The amplitude spreads 4.1 to 4.4% sigma under mismatch, 5.2 to 5.6 mV referred to the replica,
       against the 3 mV budget. The DC of out_bp spreads 50 mV sigma and the buffer offset is about 11 mV.
     - blocks amplitude_mismatch
     - The detector reads out_bp against its own mean (500 kOhm, 10 pF). The buffer offset is left.
     - Sign-off amplitude_mismatch, filter extracted, 184.7 to 210.2 mV, met.
   * - 28
     - The lead over-cancels the va lag by 15 to 20% at tt and ss_cold, so the settled damping at ss_cold,
       code 15 is 2.26 uS against 1.5 uS plus its 1.00 uS spread.
     - plan, damping reserve
     - A lead of 0.22 pF was tried on the schematic with stand-in wires and left the damping flat at tt and
       ss_cold. With the filter extracted the extra lag of the drawn cell takes up the excess, and the
       0.25 pF lead already leaves tt within 0.36 uS over the codes, so it stays.
     - Sign-off with the filter extracted: the settled damping is at least 3.68 (tt), 2.78 (ss_cold) and
       4.58 uS (ff_hot) against 1.5 uS plus its code spread of 0.36, 0.75 and 0.74 uS, met.
   * - 29
     - No row was shown with the filter extracted. The sign-off simulated the filter's schematic with
       stand-in wires, and the extracted cell was said to cost 2.3 times the CPU.
     - the specification's rows stand unshown
     - R1 drawn as 4 segments of 126 um and R2 as 4 of 75 um, every end at its row, and S1 as one finger,
       so the cell extracts to 72 rppd and 170 MOS (288 and 197 before). snoq_filter has its layout key in
       the sign-off configuration, and the stand-in wires are gone.
     - Sign-off: every row is judged with the filter extracted (capacitance only). Side by side in one run
       (osc, tt, code 15, one core each) the whole circuit took 0.74 s of CPU per simulated us extracted
       and 0.63 s with the schematic, 1.17 times. A first drawing with odd segment counts put 19 fF on g3
       and took ff_hot, code 15 to a 169 us start (failure notes). agc_stability and stability at ss_cold
       are not met with the extracted cell (finding 32 below, and the pending list).
   * - 30
     - CI took 4.75 CPU-hours, more than a 2-core machine can give in 120 minutes.
     - nothing lands on a 2-core machine
     - osc steps at up to 20 ns and stops once its envelope has been still over the span it measures, span
       and drift stop once fo is steady, and the extracted cell has fewer devices.
     - The CI run of commit e013863 on a clean clone took 1.64 CPU-hours and 12.6 minutes on 8 cores,
       against 4.75 CPU-hours and 37 minutes for commit 6e90bba. With power-good, the supply comparator,
       the balanced chains and the supply-ramp runs, the CI run of commit 61d23dd took 4.24 CPU-hours and
       32.6 minutes, and with biasstart on the whole circuit that of 85924b4 took 4.72 CPU-hours and 36.2
       minutes, over the line again (pending, ci_cpu, failure notes).
   * - 31
     - out_lp reads 4 to 6% below out_bp and the quadrature sits late at 90.2 to 91.1 deg.
     - a third of the amplitude margin on one output
     - The errors were split on saved nodes first (failure notes). The filter's |lp|/|bp| falls 2.4 to 4.3%
       short of its ideal, and the bandpass chain shared the lowpass string, so out_bp now takes a tap of
       its own at 0.4404 and the lowpass taps follow the filter's ratio. The output amplifiers take
       filtered bias, and a 1.5 ns rppd-MIM lag ahead of the bandpass tap takes up the lag of lp and the
       VCM ripple in the lowpass chain.
     - Sign-off rows balance (every code and corner) and quadrature_typical (tt, codes 0 and 15), filter
       extracted. CI run of commit 85924b4: balance -0.09 to 0.07% over every code and corner,
       quadrature 89.71 and 90.18 deg at tt, 89.71 to 90.25 deg at the corners and 89.61 to 90.40 deg in
       the mismatch run, met.
   * - 32
     - A faster zero breaks the overshoot row and a faster crossover the ripple budget.
     - blocks agc_stability
     - The zero stays at 0.3 of the crossover. A fast gear was written up and reviewed (table below), and not
       built.
     - agcstep with the step at 100 us, once the start has settled, with the filter extracted: 31.0% (tt,
       code 0), 36.5 and 51.9% (ss_cold), 2.4 to 12.9% elsewhere, against 20%. The earlier figures were
       read against a start that was still moving at 60 us. A higher zero resistor rang, twice Ci read up
       to 30.4% and lengthened osc (failure notes). On commit 85924b4 (20 ns steps, detector mean held
       until release) 29.9 and 23.7% at tt, 47.8 and 51.2% at ss_cold, 10.7 and 2.3% at ff_hot. Pending.
   * - 33
     - An osc run cannot stop by 70 us, and the measured periods were read after the still window.
     - a budget that cannot close
     - The run stops once the envelope of both outputs has been still over max(20 us, nine periods), so
       the eight measured periods lie inside the still window.
     - Sign-off with the filter extracted: osc stops 55 to 135 us after enable at the corners and 70 to
       145 us in the mismatch run (commit e013863), and 65 to 140 us after the supply at the corners and 75
       to 150 us in the mismatch run on commit 85924b4, where the detector's mean is held until release. Pending (osc_run_length), three attempts in the
       failure notes.
   * - 34
     - A per-code vpreset changes nothing, and mismatch spreads the settled damping.
     - blocks the fast settling
     - Not built. With the filter extracted the settled vctl at code 0 agrees within 16 mV at the three
       corners, and at code 15 it spreads from 1.04 to 1.37 V with the passive corner, which a code weight
       cannot follow.
     - Sign-off osc vctl and the damp bench: preset 0.28 to 1.16 uS above the settled damping at tt and
       ss_cold, up to 0.58 uS below at ff_hot. Pending (damping_preset).
   * - 35
     - The 3.5 CPU-hour line does not close on the bench lengths of the second circuit.
     - nothing lands on a 2-core machine
     - fo-only transients for span and drift, osc at 20 ns, fewer extracted devices.
     - See finding 30. A side-by-side step study (failure notes) kept 20 ns for osc: fo 0.03 to 0.26%
       lower, amplitude within 0.2 mV, THD within 0.007%, quadrature within 0.02 deg against 10 ns, every
       start of 80 complete.
   * - 36
     - On a slow supply ramp release comes below 2.7 V.
     - parts with en tied to vdd start badly
     - Release waits about 12 us after both pgood and supply good, a divider of vdd against vref that
       rises at 2.55 V and falls at 2.40 V. Its output and the ready gate behind it are slewed like release.
     - Sign-off rows release_supply (biasstart, whole circuit on a 100 us ramp with en tied to vdd),
       supply_good_threshold and supply_good_threshold_mismatch (bias): release at 3.01 (tt), 2.70
       (ss_cold, whose supply ends there) and 2.90 V (ff_hot), threshold 2.545 to 2.547 V and 2.538 to
       2.554 V over 16 samples. Row startup_ramp (osc on the same ramp, codes 0 and 15): 5.6 to 41.2 us
       from vdd reaching 2.7 V. CI run of commit 85924b4, filter extracted, met.
   * - 37
     - In the chip pgood came 11.15 us after en at ss_cold.
     - bias_startup missed
     - Chains' bias filters bypassed until release.
     - biasstart, whole circuit: 5.14 to 7.04 us, 5.71 to 6.48 us in 16 samples (CI, 85924b4), met.

The fast gear of finding 32 was written up as a change of the amplitude loop (three times the detector's
gain and a third of the zero resistor for about 12 us after release) and read by one reviewer with no
part in it, who worked by block simulations and an envelope model. Its failing cases:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
   * - G1
     - The replica's flip mirror moves 0.35 to 0.48 V when its current triples, and puts 0.3 pC into the
       integrator at each gear edge (303 to 433 fC at the three corners), 0.44 to 0.49 uS of damping.
     - defeats the change
     - Steer the extra current rather than switch it (42 to 49 fC left). Not built.
   * - G2
     - The timer gives 5.3 us at ff_hot, 7.9 us at tt and 10.3 us at ss_cold against the 12 us written.
     - costs most of the gain
     - A trip on a reference rather than an inverter threshold. Not built.
   * - G3
     - The loop's own mode decays in 13 to 16 us, and no gear ratio from 2 to 4 or window from 12 to 30 us
       gets the envelope still before 41 us after release.
     - misses the run-length goal
     - None within the scheme. The change was not built.
   * - G4
     - In gear the 130 kHz ripple pole moves to 390 kHz and the 2fo ripple on vctl triples (11 to 34 mV).
     - minor
     - The write-up corrected.
   * - G5
     - The added units' mismatch moves the balance by 0.51 mV sigma between gear on and off, up to 0.58%.
     - costs margin
     - Larger units. Not built.
   * - G6
     - A done signal taken after one inversion leaves the gear on for good, and the overshoot after a vref
       step then reads 29 to 44%.
     - blocks agc_stability if built so
     - Two inversions. Not built.
   * - G7
     - At release the detector still reads against a crest-high mean, and the gear integrates that error
       twice as far (0.1 uS against 0.05 uS without it).
     - minor
     - None needed. The release state itself is attempt 3 of the failure notes' envelope tail.
