#!/usr/bin/env python3
"""Trim search at 27 C and 3.3 V, then fo at the chosen code over temperature and supply."""

import math
import os
import pathlib
import subprocess
import sys

import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET_KHZ = 500.0
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
LIMIT_US = 150
EXTREMES = [(-40.0, 2.7), (-40.0, 3.6), (125.0, 2.7), (125.0, 3.6)]
MIN_AMPLITUDE_V = 0.1
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class RunError(Exception):
    pass


# the stop rule of span.sp
STEADY = f"""stop when time > 30u
tran 20n {LIMIT_US}u 0 20n uic
let check = 30u
let limit = {LIMIT_US}u
let steady = 0
while check < limit
  * first time release is high
  let up = v(xdut.release) gt 1.2
  let released = vecmin(time*up + (1 - up))
  let w10 = check - 10u
  if w10 > released + 2u
    meas tran middle avg v(out_lp) from=$&w10 to=$&check
    meas tran period trig v(out_lp) val=$&middle rise=1 from=$&w10 targ v(out_lp) val=$&middle rise=2 from=$&w10
    * nine rising crossings
    let from = check - 9.4*period
    if from > released + 2u
      meas tran first trig v(out_lp) val=$&middle rise=1 from=$&from targ v(out_lp) val=$&middle rise=5 from=$&from
      meas tran second trig v(out_lp) val=$&middle rise=5 from=$&from targ v(out_lp) val=$&middle rise=9 from=$&from
      if abs(first - second) < 5e-4*second
        let steady = 1
        break
      end
    end
  end
  delete all
  let check = check + 2u
  stop when time > $&check
  resume
end
let stopped_us = check*1e6
echo "stop_us = $&stopped_us"
""".splitlines()


def harness():
    text = (ROOT / "benches" / "harness.spice").read_text()
    return text.replace("$ROOT", str(ROOT))


def header_lines(path):
    # the corner's temperature and supply are set per run below
    kept = []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.lower().split()
        if words[:1] == [".temp"] or (words[:1] == [".param"] and words[1:2] and words[1].startswith("vdd")):
            continue
        kept.append(line)
    return "\n".join(kept)


def write_spiceinit(folder):
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    text = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {models / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(text) + "\n")


def simulate(folder, header, netlist, code, temp, vdd):
    name = f"drift_code{code}_{temp:g}C_{vdd:g}V"
    wave = folder / f"{name}.txt"
    # The run starts from uic like osc. From an operating point of the unpowered circuit at -40 C the
    # sparse solver kept a pivot order whose fill-in made each factorisation sixty times slower.
    deck = "\n".join([
        f"* SNOQ drift run, code {code}, {temp:g} C, {vdd:g} V",
        header,
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        f".param code={code}",
        f".include {netlist}",
        harness(),
        "Vref vref_source 0 1.2",
        ".save v(out_lp) v(xdut.release)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames=false",
        *STEADY,
        "if steady = 1",
        f"  wrdata {wave.name} v(out_lp)",
        "end",
        ".endc",
        ".end",
    ])
    path = folder / f"{name}.sp"
    path.write_text(deck + "\n")
    wave.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("reltol", ""):
        raise RunError(f"{name}: ngspice failed, see {name}.log")
    if not wave.is_file():
        raise RunError(f"{name}: fo not steady by {LIMIT_US} us, see {name}.log")
    time, columns = measure.read_columns(str(wave), ["out_lp"])
    lp = columns["out_lp"]
    start, end = measure.cycle_window(time, lp, 8)
    # An output chain held off still crosses its middle on noise, which once read as 902 kHz.
    if abs(measure.harmonic(time, lp, start, end, 1, 8)) < MIN_AMPLITUDE_V:
        raise RunError(f"{name}: out_lp does not oscillate")
    fo = 8 / (end - start) / 1e3
    print(f"fo_run_khz = {fo:.6g}", file=sys.stderr)
    return fo


def predicted_code(fo_code0):
    return min(range(16), key=lambda code: abs(fo_code0 * math.sqrt((4 + code) / 4) - TARGET_KHZ))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = header_lines(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    write_spiceinit(folder)

    def run(code, temp=TRIM_TEMP, vdd=TRIM_VDD):
        return simulate(folder, header, netlist, code, temp, vdd)

    measured = {0: run(0)}
    code = predicted_code(measured[0])
    if code not in measured:
        measured[code] = run(code)
    for _ in range(2):
        neighbour = code - 1 if measured[code] > TARGET_KHZ else code + 1
        if not 0 <= neighbour <= 15 or neighbour in measured:
            break
        measured[neighbour] = run(neighbour)
        if abs(measured[neighbour] - TARGET_KHZ) >= abs(measured[code] - TARGET_KHZ):
            break
        code = neighbour
    trimmed = measured[code]

    extremes = [run(code, *point) for point in EXTREMES]
    drift = max(abs(fo - trimmed) / trimmed for fo in extremes)
    print(f"trim_code = {code}")
    print(f"fo_trimmed_khz = {trimmed:.6g}")
    print(f"trim_error_pct = {100 * abs(trimmed - TARGET_KHZ) / TARGET_KHZ:.6g}")
    print(f"drift_pct = {100 * drift:.6g}")
    print(f"fo_untrimmed_khz = {measured[0]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, measure.MeasureError, KeyError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
