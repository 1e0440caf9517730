Design review
=============

The plan was reviewed before design began, and a second reading of the plan against the specification added
two cases later. The table keeps each finding with its failing case, its severity, the fix and the test or
run that covers it. Every result below is from the schematic. Sign-off rows come from the measurement run of
``signoff run signoff/snoq.toml``; review runs are the ``make review-*`` targets, which call
``signoff sim review/snoq_review.toml`` at the corners named.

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
     - Full-wave current-mode rectifier (snoq_agc_rectifier), the same cell as the replica at
       vpk = vcm + 44.6 mV. The replica reads vpk against the quiet string tap vcmref.
     - ``make review-detector``, sine of 70 mV at 320 kHz against its DC replica: residual -0.04% (tt),
       -0.93% (ss_cold), +0.50% (ff_hot), within 3%. Sign-off row amplitude: 77.5 to 299 mV, missed at
       33 of 92 values, mostly at codes 8 to 15 (finding 3), and listed as pending.
   * - 2
     - Released at zero damping, the envelope overshoots to 2.7 times its target and settles 118 to 165 us
       after enable.
     - blocks startup
     - C1 kicked to vkick, C2 held at vcm and vctl preset until release; release waits about 12 us after
       pgood so the references have charged C1 and C2.
     - Sign-off row startup: 9.4 to 96.2 us at codes 0 and 15, within 100 us where measured; the ff_hot
       code 0 run stopped at the enable edge in ngspice, so the row is pending.
   * - 3
     - The va lag takes 0.38 to 0.43 gm4 of damping range at code 15, more than the continuous range.
     - blocks amplitude and THD at ff_hot
     - A damping segment for each code bit. The segments share the damping pair's tail and were sized from
       whole-circuit runs at codes 0 to 15; the settled vctl still moves by about 0.2 V over the codes.
     - Still open. Sign-off at code 15, ff_hot: amplitude 299 mV (missed), THD 1.07% (met). Code change
       from 15 to 0 at 70 us, ``make review-codechange`` at tt: 359 mV before the change (not settled at
       code 15), 188 mV after it, 43% excursion, back within 10% after 59 us.
   * - 4
     - gm2 carries the whole va swing; at ss_cold and code 15 it compresses 11%, moving fo(15) and adding
       HD3.
     - blocks THD and fo at code 15
     - bp held at 70 mV, the admittance halved, every unit degenerated in rppd with its peak current at most
       40% of its tail (0.354 at ss_cold).
     - ``make review-kamp``, K at code 15 for va peaks of 32 to 290 mV: 8.098 to 8.122 at tt, a compression
       of -0.29% at tt and -0.37% at ff_hot in this run; -0.19% at ss_cold from the block bench while the
       block was designed. Sign-off at code 15: fo 665.4 kHz at tt (met), THD 1.13% at ss_cold (met).
   * - 5
     - The two output chains see different tap source resistances (0 and 0.248 R), 0.62 degree at 697 kHz
       with a 100 kOhm string.
     - costs quadrature margin
     - 20 kOhm string with equalising rppd in the short paths, so every code sees 12.4 to 12.6 kOhm at tt.
     - Sign-off row quadrature: 90.07 to 90.70 deg where measured (ff_hot code 0 not measured);
       quadrature_mismatch: 89.96 to 91.05 deg over 32 samples, met.
   * - 6
     - With the zero at the crossover the type-2 amplitude loop overshoots 35% on a 10% reference step.
     - blocks agc_stability
     - Zero well below the crossover (series rppd and MIM in the integrator).
     - Sign-off row agc_stability: 188% at tt and 222% at ss_cold at code 0, missed; the step also moves
       vcm (finding 10). Pending.
   * - 7
     - Before release, gm4 ramps lp from the kicked bp at 0.1 V/us, and at code 15 the oscillation starts at
       224 mV.
     - blocks startup at code 15
     - C2 held at vcm with C1 and vctl until release.
     - Sign-off row startup at code 15: 96.2 us at tt, 41.4 us at ss_cold, 95.2 us at ff_hot. Start
       waveform at code 15, tt: ``make review-start`` (doc/start.png), where lp stays at vcm until release.
   * - 8
     - The 60 s per-run CPU budget fails; CI would take 10 to 24 minutes on 8 cores.
     - minor
     - 300 s per run, benches start from the preset.
     - CI wall time on a clean clone, printed by ``.ci/run`` and recorded in the README. Runs took 105 to
       175 s each with eight in parallel.
   * - 9
     - The replica rectifier gets only 44.6 mV of DC, so its offset adds straight to the reference: 6.7 mV
       of offset drops both outputs to 170 mV, and no row checks the amplitude under mismatch.
     - can miss amplitude on many parts
     - The project's own row amplitude_mismatch holds amp_mv to 170 to 230 mV in the fixed-seed mismatch
       run. The combined offset budget is not yet designed to 1.5 mV sigma.
     - Still open. Sign-off row amplitude_mismatch: 18.0 to 391 mV over 32 samples, 38 of 64 values
       outside. Pending.
   * - 10
     - A 10% vref step also moves VCM by 140 mV. C1 and C2 keep their charge, so the resonator is kicked by
       about 198 mV at code 0 and 336 mV at code 15, far beyond the planned overshoot.
     - blocks agc_stability
     - Not fixed yet: VCM still follows vref through the reference string. Generating VCM apart from vref
       changes the reference architecture and needs its own review.
     - Still open. Sign-off row agc_stability, which steps vref by 10% as locked: 188% at tt, code 0.
