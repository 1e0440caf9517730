# SNOQ

SNOQ is a quadrature sine source in IHP SG13G2 that excites a capacitive rotary encoder. It drives two
electrodes with 200 mV-peak sines 90 degrees apart, from 320 kHz at code 0 to about 697 kHz at code 15, on a
2.7 V to 3.6 V supply from -40 C to 125 C. It is a shadow oscillator: a fixed VDTA filter cell is closed
through an external VDTA of gain K = (2 + code)/2, so fo = sqrt(1 + K) w0, and the bandpass feedback enters
through its own fixed transconductor, so the condition of oscillation does not move with the code.

Every block is a hand-written SPICE subcircuit on sg13_hv MOS, rppd and cap_cmim in `cells/`. The filter cell
snoq_filter is drawn in Magic from the kit's device generators (`layout/`) and passes DRC and LVS in its own
sign-off. The sign-off benches still simulate the filter's schematic with stand-in wire loads, because the
extracted cell takes 2.3 times the CPU of a run. osc with the extracted filter was run outside CI (below). The
other blocks are schematics with the kit's junction areas and estimated wire loads.

![snoq_filter layout](doc/layout.png)

## Block diagram

```
                 vref                                   en
                  |                                      |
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
   snoq_outbuf (code)    snoq_outbuf (code 0) -----------------------------+
        |                     |
      out_lp                out_bp
```

The amplitude loop reads the delivered out_bp against its own mean (500 kOhm and 10 pF) with a full-wave
current-mode detector, so the DC of the output chain does not enter the amplitude, and compares it with a DC
replica at 2/pi of 200 mV. It integrates the difference and sets the tail of a degenerated damping pair on bp
through a linear V-to-I. The va lag that grows with K is cancelled at its source by an MIM across the
degeneration of every gm1 and gmb unit. VCM follows vref only through a second-order rppd-MIM filter that is
shorted until release, and the damping preset is a tap of the filtered VCM, so a vref step moves the amplitude
target at once and the operating points slowly. The enable pin, and inside snoq_bias the power-good sense and
release, are slewed to about 1 us, which keeps every gate behind them switching over several of the
simulator's time steps (see the failure notes).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 2.7 V to 3.6 V |
| vss | ground | |
| en | input | high runs, low powers down and holds the amplitude loop in reset, slewed to about 1 us on chip |
| code3 to code0 | input | static frequency code, vdd logic levels |
| vref | input | 1.2 V from the host bandgap, sets the amplitude at once and VCM slowly |
| out_lp | output | lowpass (cosine) electrode drive, 200 mV peak around VCM |
| out_bp | output | bandpass (sine) electrode drive, leads out_lp by 90 degrees |

## Results

The figures below come from the sign-off run of `make test` in the `.ci/run` of commit 6e90bba
(`signoff run signoff/snoq.toml`), all from the schematic with the filter's stand-in wire loads. tt is 3.3 V and 27 C, ss_cold is ss, 2.7 V and
-40 C with worst-case passives, ff_hot is ff, 3.6 V and 125 C with best-case passives. The run ends SIGNOFF
OPEN, and everything it did not meet stands in `signoff/pending`, which CI prints. The filter cell's own
sign-off (`signoff run signoff/snoq_filter.toml`) ends SIGNOFF PASS: zero DRC errors, an LVS match, its f0
row and the layout fault caught.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| fo_code0 | 304 to 336 kHz | 330.1 kHz | osc, tt, code 0 | met |
| fo_code15 | 662 to 732 kHz | 694.6 kHz | osc, tt, code 15 | met |
| span | at least 1.8 | 2.104 (tt), 2.111 (ss_cold), 2.088 (ff_hot) | span | met |
| startup | at most 100 us | 15.1 to 55.2 us | osc, codes 0 and 15 | met |
| quadrature | 88 to 92 deg | 89.83 to 90.91 deg | osc, codes 0 and 15 | met |
| quadrature_mismatch | 88 to 92 deg | 89.70 to 91.09 deg | osc, tt, 16 samples, codes 0 and 15 | met |
| thd | at most 1.5% | 0.078 to 0.184% | osc, codes 0 and 15 | met |
| thd_stretch | at most 0.5% | 0.100% (code 0), 0.129% (code 15) | osc, tt | met |
| amplitude | 170 to 230 mV | 189.7 to 201.9 mV | osc, every code | met |
| amplitude_mismatch (ours) | 170 to 230 mV | 183.7 to 211.0 mV | osc, tt, 16 samples, codes 0 and 15 | met |
| settled (ours) | at most 1% | 0.19 to 0.47% | osc, every code | met |
| settled_mismatch (ours) | at most 1% | 0.07 to 0.47% | osc, tt, 16 samples | met |
| detector_offset (ours) | at most 3 mV sigma | 1.54 mV sigma | detector, tt, 30 samples | met |
| supply_current | at most 500 uA | 270.9 to 330.7 uA | osc, tt, every code | met |
| stability | at least 45 deg | 57.8 (tt), 62.6 (ss_cold), 58.5 deg (ff_hot) | stab, 13 loops | met |
| agc_stability | at most 20% | 13.3 and 1.8% (tt), 16.6 and 15.1% (ss_cold), 2.6 and 1.5% (ff_hot) | agcstep, codes 0 and 15 | met |
| bias_startup | at most 10 us | 0 to 4.81 us | biasstart | met |
| trim | at most 5% | 2.11% (tt), 0.09% (ss_cold), 0.96% (ff_hot) | drift | met |
| drift | at most 5% | 4.13% (tt), 4.12% (ss_cold), 4.10% (ff_hot) | drift | met |
| fo_untrimmed (stretch) | 304 to 336 kHz | 330.1 (tt), 274.5 (ss_cold), 394.7 kHz (ff_hot) | osc, code 0 | trimmed away |
| model_agreement | at most 3% | | | the model is not built yet |

Every osc, drift and stab run completes. The settled vctl lies between 0.97 and 1.10 V over the codes and
corners (0.82 to 1.19 V in the mismatch run), against the preset of 1.175 V and a damping that reaches zero
about 0.4 V below the preset, so the loop sits in the lower third of its range (see `signoff/pending`).

Outside CI, on commit 6e90bba, once:

| Run | Command | Result |
|---|---|---|
| filter extracted | `make extracted` (osc, tt) | fo 326.4 and 686.6 kHz at codes 0 and 15, amplitude 190.4 to 201.5 mV, THD at most 0.161%, quadrature 89.96 to 91.07 deg, startup 15.3 to 23.3 us, settled 0.19 to 0.41%, supply 270.9 to 330.8 uA |
| crossings, osc | `make crossings` (codes 0 and 15, the first corner by make, the other three by its own signoff sim command) | every run settles, amplitude 188.8 to 201.8 mV, THD at most 0.148%, quadrature 89.81 to 90.97 deg, startup at most 64.5 us, settled at most 0.45%, at ss 3.6 V -40 C, ff 2.7 V 125 C, ss with best and ff with worst passives |
| crossings, blocks | `make crossings` | bias_startup at most 4.96 us, detector residual 0.80 to 1.56%, stab 54.0 deg worst at ss 3.6 V -40 C. At ss with best passives the stab operating point fails with KLU (the same bench with the sparse solver gives 58.9 deg), see `signoff/pending` |

The benches of `make review` ran on commit 3b789f1 as one command, `signoff sim review/snoq_review.toml
detector lag excess damp outbuf thd stab --corner tt,ss_cold,ff_hot --samples 0`. The output chain adds
0.031 to 0.106% THD at 697 kHz and draws 42 to 89 uA, and the damping at the preset is 3.94 to 4.74 uS, the
same as on commit a921a1b for these unchanged blocks. The detector residual is 0.91 to 1.47% (at most 0.68%
against vcm before), and stab is met at the three corners.

The failure notes are in `doc/design_failures.rst` and the review table in `doc/design_review.rst`.

fo against code at the three corners (osc runs of the sign-off run, schematic):

![fo against code](doc/fo_code.png)

The last `.ci/run` on a clean clone of commit 6e90bba with an empty HOME took 2228 s (37 minutes) of wall
time on this machine's 8 cores and 4.75 CPU-hours (user and system time of all its processes, measured with
`/usr/bin/time -v`), and ended with snoq_filter SIGNOFF PASS and snoq SIGNOFF OPEN, its only open item the
model row. osc takes 3.7 of those hours (80 runs). On a 2-core machine that CPU would take about 2.4 hours,
past the 2 hours that CI may take there, so `signoff/pending` keeps the CPU row.

On commit 24ae949 osc steps at up to 20 ns and stops once its envelope has been still over the span it
measures, and span and drift stop once fo is steady. Run one after the other on this machine with `-j 3`,
beside other work, `signoff run signoff/snoq.toml` took 1.45 CPU-hours on that commit and 2.37 on commit
ddfa818, and both met every row but the model row (schematic). Scaled by that ratio, CI would take about 2.9 CPU-hours. CI
has not run it yet.

| Bench | Change | Figures against the benches before | CPU |
|---|---|---|---|
| osc | 20 ns steps, stops once still | fo 0.03 to 0.26% lower, amplitude within 0.55 mV, THD within 0.007%, quadrature within 0.015 deg | 46% less |
| span | stops once fo is steady | fo within 0.055%, ratio within 0.07% | 30% less |
| drift | stops once fo is steady | fo within 0.05%, trim and drift within 0.03 points | 18% less |

## Tools and commands

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every
bench at the corners of the specification and judges each row. Only SIGNOFF PASS, its last line, is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

Run the whole circuit at typical (tt, 3.3 V, 27 C, codes 0 and 15) and print its figures:

    make typical

Run the tests, the layout, our own rule check and both sign-off configurations:

    make test

`make test` installs the Python packages the project imports (`requirements.txt`), draws the filter cell
(`make layout`, which writes build/layout/snoq_filter.gds), runs the pytest tests and `layout/rules.py` on
the drawn cell, then `signoff run signoff/snoq_filter.toml` (DRC, LVS, extraction, the filter row and the
layout fault) and `signoff run signoff/snoq.toml` (every locked row). ngspice 45 with the kit's OSDI
models, Magic, KLayout, the IHP SG13G2 kit under `PDK_ROOT` and `signoff` come with the machine. `.ci/run`
installs make and pip from Debian and then calls `make test`.

`make review` runs the block benches of the design review at the three corners, `make crossings` the
crossings that the ranges allow, `make review-start` the start waveform of doc/start.png, and `make extracted`
osc at tt with the drawn filter extracted. They use `review/snoq_review.toml` and `review/snoq_extracted.toml`
through `signoff sim` and record nothing by themselves.

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a file, and the top level `snoq` |
| layout/ | the Magic script of the filter cell, the EXTBlock fix-up, our LU.b and wide-line rule check, the layout plot |
| benches/ | the sign-off decks, the harness they share, the measurement (`measure.py`) and the trim search (`drift.py`) |
| benches/blocks/ | block benches used while designing and by the review runs |
| signoff/ | the two configurations, the locked limits and the pending list |
| review/ | the configurations of the review, crossing and extracted runs |
| tests/ | pytest tests of the measurement and the rule check, their cases in `tests/cases/`, the planted faults in `tests/faults/` |
| doc/ | the design review, the failure notes, the plots and their script |
