#!/usr/bin/env python3
"""Datasheet plots from sign-off and review runs: python3 doc/plots.py fo|start SOURCE PNG."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def figure_from_log(path, name):
    match = re.search(rf"^{name} = (\S+)$", path.read_text(), re.MULTILINE)
    if not match:
        raise SystemExit(f"{path}: no {name}")
    return float(match.group(1))


def plot_fo(spec_folder, output):
    fig, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner in CORNERS:
        codes, values = [], []
        for code in range(16):
            log = spec_folder / "osc" / f"{corner}_code_{code}" / "post.log"
            if log.exists():
                codes.append(code)
                values.append(figure_from_log(log, "fo_khz"))
        if codes:
            axis.plot(codes, values, "o-", markersize=3, label=corner)
    code = np.arange(16)
    axis.plot(code, 320 * np.sqrt((4 + code) / 4), "k:", label="ideal from 320 kHz")
    axis.set_xlabel("code")
    axis.set_ylabel("fo (kHz)")
    axis.set_title("fo against code, filter extracted", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(output)


def plot_start(wave, output):
    data = np.loadtxt(wave)
    time = data[:, 0] * 1e6
    names = ["out_lp", "out_bp", "en", "bp", "lp", "va", "vctl", "pgood"]
    column = {name: data[:, i + 1] for i, name in enumerate(names)}
    fig, axes = plt.subplots(3, 1, figsize=(6, 5.5), dpi=110, sharex=True)
    axes[0].plot(time, column["bp"], lw=0.6, label="bp")
    axes[0].plot(time, column["lp"], lw=0.6, label="lp")
    axes[0].set_ylabel("filter (V)")
    axes[1].plot(time, column["out_lp"], lw=0.6, label="out_lp")
    axes[1].plot(time, column["out_bp"], lw=0.6, label="out_bp")
    axes[1].set_ylabel("outputs (V)")
    axes[2].plot(time, column["vctl"], label="vctl")
    axes[2].plot(time, column["pgood"] / 10, label="pgood / 10")
    axes[2].set_ylabel("control (V)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper right")
    axes[0].set_title("start at code 15, tt, schematic", fontsize=10)
    fig.tight_layout()
    fig.savefig(output)


def main(argv):
    if len(argv) != 3 or argv[0] not in ("fo", "start"):
        raise SystemExit(__doc__)
    kind, source, output = argv[0], pathlib.Path(argv[1]), argv[2]
    if kind == "fo":
        plot_fo(source, output)
    else:
        plot_start(source, output)


if __name__ == "__main__":
    main(sys.argv[1:])
