# SNOQ

SNOQ is a quadrature sine source in IHP SG13G2 that excites a capacitive rotary encoder. It drives two
electrodes with 200 mV-peak sines 90 degrees apart, from 320 kHz at code 0 to about 697 kHz at code 15, on a
2.7 V to 3.6 V supply from -40 C to 125 C. It is a shadow oscillator: a fixed VDTA filter cell is closed
through an external VDTA of gain K = (2 + code)/2, so fo = sqrt(1 + K) w0, and the bandpass feedback enters
through its own fixed transconductor, so the condition of oscillation does not move with the code.

Every block is a hand-written SPICE subcircuit on sg13_hv MOS, rppd and cap_cmim in `cells/`. Nothing is
drawn yet, so every figure below comes from the schematic, with the kit's junction areas and estimated wire
loads.

## Block diagram

```
                 vref                                   en
                  |                                      |
             snoq_ref -- vcm, vcmref, vpk,          snoq_bias -- nbias, pbias,
                         vkick, vpreset                          pgood, release
                                                      code3..0
                                                         |
        +---------------------- snoq_kamp <-- lp, bpa ---+
        |  va = (-gm1 lp + gmb bpa)/gm2                  |
        v                                                |
   snoq_filter: gm3 (va - lp) -> bp, gm4 bp -> lp    snoq_atten: bpa = 0.6 bp
   C1 on bp, C2 on lp                                    ^
        |  lp                 |  bp ---------------------+
        |                     +--> snoq_agc -- vctl --> snoq_damp (on bp, code segments)
        v                     v
   snoq_outbuf (code)    snoq_outbuf (code 0)
        |                     |
      out_lp                out_bp
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 2.7 V to 3.6 V |
| vss | ground | |
| en | input | high runs; low powers down and holds the amplitude loop in reset |
| code3 to code0 | input | static frequency code, vdd logic levels |
| vref | input | 1.2 V from the host bandgap; sets VCM and the amplitude |
| out_lp | output | lowpass (cosine) electrode drive, 200 mV peak around VCM |
| out_bp | output | bandpass (sine) electrode drive, leads out_lp by 90 degrees |

## Results

The figures below come from the schematic, in the sign-off run `signoff run signoff/snoq.toml` made by
`.ci/run` on a clean clone (tt is 3.3 V and 27 C, ss_cold is ss, 2.7 V and -40 C with worst-case passives,
ff_hot is ff, 3.6 V and 125 C with best-case passives). CI prints the current figures every time.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| fo_code0 | 304 to 336 kHz | 320.4 kHz | osc, tt, code 0 | met |
| fo_code15 | 662 to 732 kHz | 665.4 kHz | osc, tt, code 15 | met |
| span | at least 1.8 | 2.069 (tt), 2.084 (ss_cold) | span | not measured at ff_hot |
| startup | at most 100 us | 9.4 to 96.2 us | osc, codes 0 and 15 | not measured at ff_hot code 0 |
| quadrature | 88 to 92 deg | 90.07 to 90.70 deg | osc, codes 0 and 15 | not measured at ff_hot code 0 |
| quadrature_mismatch | 88 to 92 deg | 89.96 to 91.05 deg | osc, tt, 16 samples, codes 0 and 15 | met |
| thd | at most 1.5% | 0.19 to 1.13% | osc, codes 0 and 15 | not measured at ff_hot code 0 |
| thd_stretch | at most 0.5% | 0.19% (code 0), 0.76% (code 15) | osc, tt | missed (stretch) |
| amplitude | 170 to 230 mV | 77.5 to 299 mV | osc, every code | missed at 33 of 92 values |
| amplitude_mismatch | 170 to 230 mV | 18.0 to 391 mV | osc, tt, 16 samples, codes 0 and 15 | missed |
| supply_current | at most 500 uA | 238.5 to 299.0 uA | osc, tt, every code | met |
| stability | at least 45 deg | 46.5 deg (vcm follower, ff_hot) | stab | met |
| agc_stability | at most 20% | 188% (tt, code 0), 222% (ss_cold, code 0) | agcstep | missed |
| bias_startup | at most 10 us | 0 to 2.28 us | biasstart | met |
| trim | at most 5% | 0.55% (ss_cold), 3.21% (ff_hot) | drift | not measured at tt |
| drift | at most 5% | 3.96% (ss_cold), 3.99% (ff_hot) | drift | not measured at tt |
| model_agreement | at most 3% | | | the model is not built yet |

Every row that is not met stands in `signoff/pending` with its reason. The main open problems are the
amplitude at high codes (the code segments of the damping do not track the va lag, so vctl runs out of range),
the amplitude spread under mismatch (the replica offset acts directly on the reference), the vcm kick of the
vref step, and ngspice stopping with "timestep too small" at the enable edge in two ff_hot osc runs and one drift run. The failure notes are in
`doc/design_failures.rst` and the review table in `doc/design_review.rst`.

The start at code 15 (review run `make review-start`, tt, schematic):

![start at code 15](doc/start.png)

fo against code at the three corners (osc runs of the sign-off run, schematic):

![fo against code](doc/fo_code.png)

The last `.ci/run` on a clean clone with an empty HOME took 2096 s (35 minutes) on this machine's 8 cores and ended SIGNOFF OPEN.

## Tools and commands

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every
bench at the corners of the specification and judges each row. Only SIGNOFF PASS, its last line, is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

Run the whole circuit at typical (tt, 3.3 V, 27 C, codes 0 and 15) and print its figures:

    make typical

Run the tests and the sign-off:

    make test

Both install the Python packages they import (`requirements.txt`). ngspice 45 with the kit's OSDI models,
the IHP SG13G2 kit under `PDK_ROOT` and `signoff` come with the machine. `.ci/run` installs make and pip
from Debian and then calls `make test`.

The review runs of the design review are `make review` (detector, kamp, code change and start), which use
`review/snoq_review.toml` through `signoff sim` and record nothing by themselves.

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a file, and the top level `snoq` |
| benches/ | the sign-off decks, the harness they share, the measurement (`measure.py`) and the trim search (`drift.py`) |
| benches/blocks/ | block benches used while designing and by the review runs |
| signoff/ | the configuration, the locked limits and the pending list |
| review/ | the configuration of the review runs |
| tests/ | pytest tests of the measurement, with their cases in `tests/cases/` |
| doc/ | the design review, the failure notes and the plot script |
