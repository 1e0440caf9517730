Design review
=============

The plan was reviewed before design began (findings 1 to 8), read again against the specification (9 and
10), and read a third time after the first circuit (11 to 20). The changes made beyond the revised plan were
read by one more reviewer, whose failing cases are 21 to 28. The table keeps each finding with its failing
case, its severity, the fix and the test or run that covers it, failures too.

Every result is from the schematic unless it says extracted. "Sign-off" means the run of ``make test`` on
the committed tree that the README names. "Review" means ``make review`` (detector, lag, excess, damp,
outbuf, thd and stab at tt, ss_cold and ff_hot), "crossings" means ``make crossings``, and "extracted"
means ``make extracted``. Those three use ``signoff sim`` and were run once, outside CI. Crossings and
extracted were run on commit 6e90bba, the review benches on a921a1b and again on 3b789f1, where the
unchanged blocks gave the same figures. Findings 21 to 28 rest on the reviewer's runs of a921a1b.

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
       Sign-off row amplitude: 189.7 to 201.9 mV, met.
   * - 2
     - Released at zero damping, the envelope overshoots to 2.7 times its target and settles 118 to 165 us
       after enable.
     - blocks startup
     - C1 kicked to vkick, C2 held at vcm and vctl preset until release, which comes about 12 us after
       pgood.
     - Sign-off row startup: 12.1 to 55.2 us at codes 0 and 15 where measured, met.
   * - 3
     - The va lag takes 0.38 to 0.43 gm4 of damping range at code 15, more than the continuous range.
     - blocks amplitude and THD at ff_hot
     - Superseded by finding 14. The lag is cancelled by a lead in every gm1 and gmb unit, and the code
       segments are gone.
     - Review, excess bench (AC of the core with the damping at its preset): net conductance -1.77 to
       2.86 uS at tt and 0.60 to 2.02 uS at ff_hot over the codes. The ss_cold point did not run (its
       operating point fails, as noted in the bench). Sign-off amplitude at code 15, ff_hot: 188.6 to
       200.2 mV.
   * - 4
     - gm2 carries the whole va swing. At ss_cold and code 15 it compresses 11%, moving fo(15) and adding
       HD3.
     - blocks THD and fo at code 15
     - bp held at 70 mV, the admittance halved, every unit degenerated in rppd with its peak current at most
       40% of its tail.
     - The kamp bench was not rerun on this circuit. Sign-off at code 15: THD 0.078% (ss_cold), 0.130%
       (tt) and 0.185% (ff_hot), fo 694.7 kHz at tt, met.
   * - 5
     - The two output chains see different tap source resistances (0 and 0.248 R), 0.62 degree at 697 kHz
       with a 100 kOhm string.
     - costs quadrature margin
     - 20 kOhm string with equalising rppd in the short paths.
     - Review, outbuf bench: tap source 12.3 to 12.4 kOhm over the codes at tt. Sign-off quadrature 89.86 to
       90.95 deg, quadrature_mismatch 89.74 to 91.18 deg where measured, met.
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
     - Sign-off row startup at code 15: 32.8 to 55.2 us. The start waveform (doc/start.png) comes from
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
     - Sign-off detector_offset 1.54 mV sigma over 30 samples. Sign-off amplitude_mismatch 183.7 to 211.0 mV
       over 16 samples at codes 0 and 15, met after the third attempt (finding 27).
   * - 10
     - A 10% vref step also moves VCM by 140 mV, which kicks the resonator.
     - blocks agc_stability
     - VCM behind a second-order rppd-MIM filter on its own buffer, shorted until release, and the damping
       preset taken from the filtered VCM.
     - Sign-off agcstep: 13.3% (code 0) and 1.8% (code 15) at tt, 16.6% and 15.1% at ss_cold, 2.6% and
       1.5% at ff_hot, met. Missed at ss_cold, code 0 (24.8%) after the three attempts in the failure notes,
       and met since the detector reads out_bp against its own mean.
   * - 11
     - The envelope at code 15 rings and has not settled when osc measures it.
     - blocks startup and amplitude
     - Damping tail a linear V-to-I, pair degenerated in rppd. osc runs until the envelope has settled and
       prints its change over the last 20 us, held by the project's rows settled and settled_mismatch.
     - Sign-off settled: 0.19 to 0.47% at every code and corner, settled_mismatch 0.07 to 0.47%, both under
       1%. Every osc run completes (finding 13).
   * - 12
     - The output amplifier makes the distortion at code 15 (0.84% at its output, H2 0.74%).
     - blocks thd_stretch
     - Class-AB output in snoq_outamp.
     - Review, thd bench, 200 mV at 697 kHz through the whole chain into the electrode: 0.048% (tt),
       0.106% (ss_cold) and 0.031% (ff_hot), so the chain adds less than 0.2%. Sign-off thd at code 15:
       0.078 to 0.185%, thd_stretch met.
   * - 13
     - ngspice stops at the enable edge, and whether it does depends on the order of elements.
     - blocks every row at ff_hot
     - Two local causes mended first (the long pull-ups of snoq_bias, the release delay's source). The
       common cause, found with a debugger: the PSP models have no limiting, so where a gate switched
       inside one time step the Newton iterate left the model's range, made a NaN, and ngspice kept it in
       the internal nodes through every retry. The enable pin, senseb and release are slewed to about 1 us.
     - Sign-off: all 80 osc runs and the three drift runs complete. The three runs that had stopped
       (ff_hot code 5, ss_cold code 3, tt code 6) and a 7-sample run that had stopped at sample 7 complete
       on their own.
   * - 14
     - The weak-inversion damping segments do not track the va lag.
     - blocks amplitude
     - Lead of 0.25 pF across the degeneration of every gm1 and gmb unit (snoq_kunit), A_BP = 0.7, no
       segments.
     - Sign-off amplitude 189.7 to 201.9 mV at every code and corner, met. Settled vctl against the preset
       1.175 V, see finding 28.
   * - 15
     - The VCM filter capacitor sits inside the reference loop while bypassed.
     - blocks stability and startup
     - The filter hangs on its own buffer of vcmref.
     - Sign-off stab, held and released: phase margin 57.8 to 101.3 deg (tt), 62.6 to 101.4 deg
       (ss_cold) and 58.5 to 100.9 deg (ff_hot).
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
     - Sign-off row stability, with KLU: 57.8 deg (tt), 62.6 deg (ss_cold) and 58.5 deg (ff_hot) worst over
       13 loops, met.
   * - 21
     - pgood at ff, -40 C, 3.6 V: the weak reference grows with (vdd - Vt)^2, so the comparison trips at 94%
       of the core current. In 12 mismatch samples two never assert pgood and one asserts after 22.4 us.
     - dead parts at a corner no row runs
     - Not mended yet. A floor that does not move with vdd, or a comparison against one weak unit.
     - A review run of biasstart at that corner. Pending.
   * - 22
     - The preset misses the settled damping by 0.35 to 1.38 uS over codes and corners, and by up to
       2.35 uS in the mismatch run.
     - plan, start-up margin
     - Not mended yet. Shrink the code spread, then switch the preset with the code.
     - Pending. startup is met (at most 55.2 us, this tree).
   * - 23
     - The settled vctl sits 16.5% into its range at ss_cold, code 15, against 25% planned.
     - plan, loop range
     - Not mended yet. Recentre the V-to-I.
     - Pending.
   * - 24
     - The damping slope at the settled points is 4.0 to 10.4 uS/V, so the crossover spreads 2.1:1 (2.9:1
       with mismatch).
     - plan, loop crossover
     - Not mended yet.
     - Pending. agc_stability at ss_cold is the row it shows in.
   * - 25
     - vctl carries 42 to 47 mV of detector ripple at code 0, which moves Gd by 2.4 to 4.0%.
     - plan, ripple under 2%
     - Not mended yet. A second ripple pole.
     - Pending. THD is met.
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
     - Sign-off amplitude_mismatch 183.7 to 211.0 mV, met.
   * - 28
     - The lead over-cancels the va lag by 15 to 20% at tt and ss_cold, so the settled damping at ss_cold,
       code 15 is 2.26 uS against 1.5 uS plus its 1.00 uS spread.
     - plan, damping reserve
     - Not mended yet. A lead of about 0.21 pF, checked at both passive crossings.
     - Pending. Every sign-off osc run that finished oscillates.
