Design failures
===============

Each failure met while bringing up the first transistor circuit, with its cause and fix. Figures are from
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
   the enable edge in about one run in five ("trouble with node vdd"), with no option set that passed every
   run. Two edges caused it. The off-state node in each op-amp (live) was pulled down by long devices whose
   gates sat on pbias, so the falling pbias coupled it 0.2 V below vss. Those gates now sit on vdd. The pgood
   comparator node in snoq_bias switched at 0.12 V/ns with 5 fF on it and now carries 0.2 pF. A 10 pF supply
   decoupling capacitor in the top level and 1 pF on each bias line soften the same start. With these, runs
   at codes 0 to 15 at tt and codes 8 and 15 at both extreme corners passed the start.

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
   At -40 C each whole-circuit run takes about twelve times the CPU of a run at 27 C for the same number of
   timepoints, so the serial trim search and extremes did not finish in 30 minutes. The four extremes now
   run side by side, and the bench has 60 minutes. Why the cold runs converge so slowly is not known yet.
