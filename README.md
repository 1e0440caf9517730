# SNOQ

SNOQ is a quadrature sine source in IHP SG13G2 that excites a capacitive rotary encoder. It drives two
electrodes with 200 mV-peak sines 90 degrees apart, from 320 kHz at code 0 to about 697 kHz at code 15, on a
2.7 V to 3.6 V supply from -40 C to 125 C. It is a shadow oscillator: a fixed VDTA filter cell is closed
through an external VDTA of gain K = (2 + code)/2, so fo = sqrt(1 + K) w0, and the bandpass feedback enters
through its own fixed transconductor, so the condition of oscillation does not move with the code.

Every block is a hand-written SPICE subcircuit on sg13_hv MOS, rppd and cap_cmim in `cells/`. The filter cell
snoq_filter is drawn in Magic from the kit's device generators (`layout/`), passes DRC and LVS in its own
sign-off, and every bench of the sign-off simulates it extracted (capacitance only). The other blocks are
schematics with the kit's junction areas and estimated wire loads.

![snoq_filter layout](doc/layout.png)

## Block diagram

```
                 vref ------------------------------+   en
                  |                                 |    |
             snoq_ref -- vcm (filtered), vcmref,    snoq_bias -- nbias, pbias,
                         vpk, vkick, vpreset                     pgood, release
                                                      code3..0
                                                         |
        +---------------------- snoq_kamp <-- lp, bpa ---+
        |  va = (-gm1 lp + gmb bpa)/gm2, lead on gm1 and gmb
        v                                                |
   snoq_filter: gm3 (va - lp) -> bp, gm4 bp -> lp    snoq_atten: bpa = 0.7 bp
   C1 on bp, C2 on lp                                    ^
        |  lp                 |  bp ---------------------+
        |                     +--> snoq_damp <-- vctl -- snoq_agc <-- out_bp
        v                     v                                          |
   snoq_outbuf (code)    snoq_outbuf (bandpass tap) -----------------------+
        |                     |
      out_lp                out_bp
```

The amplitude loop reads the delivered out_bp against its own mean (500 kOhm and 10 pF) with a full-wave
current-mode detector, so the DC of the output chain does not enter the amplitude, and compares it with a DC
replica at 2/pi of 200 mV. It integrates the difference and sets the tail of a degenerated damping pair on bp
through a linear V-to-I. The va lag that grows with K is cancelled at its source by an MIM across the
degeneration of every gm1 and gmb unit. VCM follows vref only through a second-order rppd-MIM filter that is
shorted until release, and the damping preset is a tap of the filtered VCM, so a vref step moves the amplitude
target at once and the operating points slowly. Until release the detector's mean is held at VCM, so the
kicked start is read as the amplitude it is. The enable pin, and inside snoq_bias the power-good sense,
the supply comparator and release, are slewed to about 1 us, which keeps every gate behind them switching
over several of the simulator's time steps (see the failure notes).

Power-good compares the beta multiplier's wide branch with 6/5 of its diode branch. The wide branch sinks
four times the diode's current near zero and the same at the operating point, so pgood rises near half the
settled current at any supply and temperature, with no reference of its own. Release waits about 12 us after
both pgood and supply good, a divider of vdd against vref that rises at 2.55 V and falls at 2.40 V, so a part
with en tied to vdd starts only once the supply has headroom. Supply good therefore needs vref present.

The two output chains are the same cell. The lowpass chain takes tap sqrt((4 + k)/19) of a 20 kOhm string,
corrected by the filter's own |lp|/|bp| at each code, and the bandpass chain a tap of its own at 0.4404
behind switches that match the tree, so the outputs agree within a fraction of a percent. A 1.5 ns rppd-MIM
lag ahead of the bandpass tap takes up the filter's lag of lp and the VCM ripple that reaches the lowpass
chain, and centres the quadrature at typical. The output amplifiers take their bias through 2.5 MOhm and
1 pF, which keeps the oscillation on the shared bias lines out of the two chains. Both resistors are shorted
until release, so that charging the capacitors draws no current from the bias lines while the core starts.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 2.7 V to 3.6 V |
| vss | ground | |
| en | input | high runs, low powers down and holds the amplitude loop in reset, slewed to about 1 us on chip |
| code3 to code0 | input | static frequency code, vdd logic levels |
| vref | input | 1.2 V from the host bandgap, sets the amplitude at once, VCM slowly and the supply-good threshold |
| out_lp | output | lowpass (cosine) electrode drive, 200 mV peak around VCM |
| out_bp | output | bandpass (sine) electrode drive, leads out_lp by 90 degrees |

## Results

The figures below come from the sign-off run of `make test` in the `.ci/run` of commit 85924b4 (`signoff run
signoff/snoq.toml`), with the filter extracted and every other block as its schematic. signoff's own table
says "on the schematic" for every row, since most blocks are schematics. Its notes list the blocks
simulated from their netlist, and snoq_filter is not among them. tt is 3.3 V and 27 C, ss_cold is ss, 2.7 V
and -40 C with worst-case passives, ff_hot is ff, 3.6 V and 125 C with best-case passives. The run ends
SIGNOFF OPEN, and everything it did not meet stands in `signoff/pending`, which CI prints. The filter cell's
own sign-off (`signoff run signoff/snoq_filter.toml`) ends SIGNOFF PASS: zero DRC errors, an LVS match, its
f0 row and the layout fault caught.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| fo_code0 | 304 to 336 kHz | 328.7 kHz | osc, tt, code 0 | met |
| fo_code15 | 662 to 732 kHz | 690.3 kHz | osc, tt, code 15 | met |
| span | at least 1.8 | 2.099 (tt), 2.109 (ss_cold), 2.079 (ff_hot) | span | met |
| startup | at most 100 us | 17.9 to 52.7 us | osc, codes 0 and 15 | met |
| startup_ramp (ours) | at most 100 us | 5.6 to 41.2 us from vdd reaching 2.7 V | osc on a 100 us supply ramp, en tied to vdd, codes 0 and 15 | met |
| quadrature | 88 to 92 deg | 89.71 to 90.25 deg | osc, codes 0 and 15 | met |
| quadrature_typical (ours) | 89.5 to 90.5 deg | 89.71 (code 0), 90.18 deg (code 15) | osc, tt | met |
| quadrature_mismatch | 88 to 92 deg | 89.61 to 90.40 deg | osc, tt, 16 samples, codes 0 and 15 | met |
| thd | at most 1.5% | 0.098 to 0.214% | osc, codes 0 and 15 | met |
| thd_stretch | at most 0.5% | 0.117% (code 0), 0.163% (code 15) | osc, tt | met |
| amplitude | 170 to 230 mV | 199.1 to 202.1 mV | osc, every code | met |
| balance (ours) | -2 to 2% | -0.09 to 0.07% | osc, every code | met |
| amplitude_mismatch (ours) | 170 to 230 mV | 196.4 to 207.8 mV | osc, tt, 16 samples, codes 0 and 15 | met |
| settled (ours) | at most 1% | 0.23 to 0.59% | osc, every code | met |
| settled_mismatch (ours) | at most 1% | 0.13 to 0.60% | osc, tt, 16 samples | met |
| detector_offset (ours) | at most 3 mV sigma | 1.36 mV sigma | detector, tt, 30 samples | met |
| supply_current | at most 500 uA | 276.5 to 336.4 uA | osc, tt, every code | met |
| stability | at least 45 deg | 59.2 (tt), 60.1 deg (ff_hot), no figure at ss_cold | stab, 13 loops | open, the operating point fails at ss_cold |
| agc_stability | at most 20% | 29.9 and 23.7% (tt), 47.8 and 51.2% (ss_cold), 10.7 and 2.3% (ff_hot) | agcstep, codes 0 and 15 | open |
| bias_startup | at most 10 us | 7.04 (tt), 5.14 (ss_cold), 6.50 us (ff_hot) from the en pin, 0 us on the ramp | biasstart, whole circuit | met |
| bias_startup_ramp (ours) | at most 10 us | 0 us, power-good before vdd reaches 2.7 V | biasstart, whole circuit on a 100 us supply ramp, en tied to vdd | met |
| bias_startup_ff_cold (ours) | at most 10 us | 5.71 to 6.48 us from the en pin | biasstart, whole circuit, ff, 3.6 V, -40 C, 16 samples | met |
| pgood_trip (ours) | 30 to 70% | 55.0 (tt), 56.7 (ss_cold), 55.2% (ff_hot) | bias (snoq_bias alone) | met |
| pgood_trip_ff_cold (ours) | 30 to 70% | 35.6 to 57.3% | bias, ff, 3.6 V, -40 C, 16 samples | met |
| release_supply (ours) | at least 2.5 V | 3.01 (tt), 2.70 (ss_cold, whose supply ends there), 2.90 V (ff_hot) | biasstart, whole circuit on a 100 us supply ramp | met |
| supply_good_threshold (ours) | 2.45 to 2.65 V | 2.545 to 2.547 V | bias | met |
| supply_good_threshold_mismatch (ours) | 2.45 to 2.65 V | 2.538 to 2.554 V | bias, ff, 3.6 V, -40 C, 16 samples | met |
| trim | at most 5% | 2.40% (tt), 0.29% (ss_cold), 1.63% (ff_hot) | drift | met |
| drift | at most 5% | 4.14% (tt), 4.12% (ss_cold), 4.11% (ff_hot) | drift | met |
| fo_untrimmed (stretch) | 304 to 336 kHz | 328.7 (tt), 273.7 (ss_cold), 392.1 kHz (ff_hot) | osc, code 0 | trimmed away |
| model_agreement | at most 3% | | | the model is not built yet |

Every osc, drift and span run completes. The osc runs stop 65 to 140 us after the supply at the three
corners (115 to 120 us at tt), 75 to 150 us in the mismatch run and 145 to 225 us on the 100 us supply ramp. stab gave 59.2 deg (tt) and 60.1 deg (ff_hot)
worst over 13 loops in this run. The two open locked rows and the plan's figures not yet met stand in `signoff/pending` with their
attempts.

fo against code at the three corners (osc runs of the sign-off run of commit e013863, filter extracted, drawn
by `python3 doc/plots.py fo build/signoff/snoq/spec doc/fo_code.png`; not redrawn since, and fo moved by
less than 0.1% in this run):

![fo against code](doc/fo_code.png)

The extracted filter against its schematic, side by side in one run (osc, tt, code 15, one core each, the
schematic with no wire loads): 0.74 and 0.63 s of CPU per simulated us at 10 ns steps on commit 9a6883d, the first
five-segment drawing with the same device counts (1.17 times), 0.43 and 0.34 s at 20 ns on commit e013863 (1.26 times). The extracted cell has 72 rppd and
170 MOS fingers against 18 and 96 instances in the schematic.

The benches' run length and step were chosen by side-by-side runs with the filter extracted (failure notes):

| Bench | Change | Figures against the benches before | CPU |
|---|---|---|---|
| osc | 20 ns steps, stops once the envelope has been still over the span it measures | fo 0.03 to 0.26% lower, amplitude within 0.55 mV, THD within 0.007%, quadrature within 0.015 deg | 46% less |
| span | stops once fo is steady, 20 ns steps | fo within 0.055%, ratio within 0.07%; at 20 ns the ratio 0.10 to 0.14% lower | 30% less, before the step change |
| drift | stops once fo is steady, 20 ns steps | fo within 0.05%, trim and drift within 0.03 points; at 20 ns the same code, drift within 0.01 points | 18% less, then 9 against 13 minutes at ss_cold |
| agcstep | 20 ns steps | overshoot within 0.5 points at tt and ss_cold, codes 0 and 15 | half the time points |

Outside CI, the crossings (`make crossings`) were last run on commit 6e90bba and the review benches
(`make review`) on commit 3b789f1, both with the filter's schematic. Their figures are in the design review.
They were not run again with the filter extracted. The review benches excess, damp, outbuf, thd and refstep
were run once at tt on commit 9c26f72 to check the new ports, and completed. For the chains' release pin thd
and refstep were run at tt on commit 85924b4 and completed, and outbuf's operating point failed there as it
does on commit b353018 (pending, review_outbuf).

The last `.ci/run` on a clean clone of commit 85924b4 with an empty HOME took 2174 s (36.2 minutes) of wall
time on this machine's 8 cores and 4.72 CPU-hours (16993 s, user and system time of all its processes, as
`.ci/run` prints it from the shell's `times` and as `/usr/bin/time -v` measured it), and ended with
snoq_filter SIGNOFF PASS and snoq SIGNOFF OPEN. That is over the 3.5 CPU-hours that a 2-core machine can
finish in 120 minutes (pending, ci_cpu). The CI run of commit e013863 took 1.64 CPU-hours and 12.6 minutes.
Since then each simulated step costs 22% more, six osc runs on the supply ramp were added, the osc runs last
longer (failure notes, sign-off over its CPU budget again), and biasstart runs the whole circuit in 22 runs
where it ran snoq_bias alone (4.24 CPU-hours on commit 61d23dd).

## Tools and commands

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every
bench at the corners of the specification and judges each row. Only SIGNOFF PASS, its last line, is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

Run the whole circuit at typical (tt, 3.3 V, 27 C) at every code, on all cores, and print its figures, with
each row judged at its own codes:

    make typical

It draws the filter first and exits 0 when every row is met at typical. In a fresh clone of commit e013863
it took 1 minute 43 s of wall time on 8 cores (12.7 CPU-minutes). It now also runs the two supply-ramp runs
at tt and was not timed again.

Run the tests, the layout, our own rule check and both sign-off configurations:

    make test

`make test` installs the Python packages the project imports (`requirements.txt`), draws the filter cell
(`make layout`, which writes build/layout/snoq_filter.gds), runs the pytest tests and `layout/rules.py` on
the drawn cell, then `signoff run signoff/snoq_filter.toml` (DRC, LVS, extraction, the filter row and the
layout fault) and `signoff run signoff/snoq.toml` (every locked row). ngspice 45 with the kit's OSDI
models, Magic, KLayout, the IHP SG13G2 kit under `PDK_ROOT` and `signoff` come with the machine. `.ci/run`
installs make and pip from Debian and then calls `make test`.

`make review` runs the block benches of the design review at the three corners, `make crossings` the
crossings that the ranges allow and `make review-start` the start waveform of doc/start.png. They use
`review/snoq_review.toml` through `signoff sim`, simulate the extracted filter like the sign-off, and record
nothing by themselves.

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a file, and the top level `snoq` |
| layout/ | the Magic script of the filter cell, the EXTBlock fix-up, our LU.b and wide-line rule check, the layout plot |
| benches/ | the sign-off decks, the harness they share, the measurement (`measure.py`) and the trim search (`drift.py`) |
| benches/blocks/ | block benches used while designing and by the review runs |
| signoff/ | the two configurations, the locked limits and the pending list |
| review/ | the configuration of the review and crossing runs |
| tests/ | pytest tests of the measurement and the rule check, their cases in `tests/cases/`, the planted faults in `tests/faults/` |
| doc/ | the design review, the failure notes, the plots and their script |
