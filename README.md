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

RESULTS_TABLE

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
