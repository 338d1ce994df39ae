"""Plots for the design notes from the ngspice output of a sign-off run and the gm/ID tables."""

import argparse
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from codgm3 import gmid, measure  # noqa: E402

MAX_CODE = 13


def finish(figure, axis, xlabel, ylabel, out):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def gain_by_code(run, out):
    codes = list(range(MAX_CODE + 1))
    gains = []
    for code in codes:
        data = measure.read_columns(run / f"steps_{code}.txt", 4)
        gains.append(20 * np.log10(data[0, 1] / data[0, 3]))
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(codes, gains, "o-")
    finish(figure, axis, "gain code", "gain at 570 MHz (dB)", out)


def gain_over_band(run, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for code in (0, 3, 6, 9, MAX_CODE):
        data = measure.read_columns(run / f"ac_{code}.txt", 10)
        axis.plot(data[:, 0] / 1e6, 20 * np.log10(data[:, 1] / data[:, 3]), label=f"code {code}")
    axis.legend(fontsize=6, ncol=2)
    finish(figure, axis, "frequency (MHz)", "gain (dB)", out)


def improvement_by_code(log, out):
    match = re.search(r"^improvement by code: (.*)$", log.read_text(), re.MULTILINE)
    if not match:
        raise SystemExit(f"{log}: no code scan")
    pairs = [item.split(":") for item in match.group(1).split(", ")]
    codes = [int(code) for code, _ in pairs]
    values = [float(value) for _, value in pairs]
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(codes, values, "o-")
    axis.axhline(6, color="grey", linestyle="--")
    finish(figure, axis, "auxiliary code", "IIP3 over auxiliary off (dB)", out)


def gm_id_curves(out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for device in ("nfet_01v8", "pfet_01v8"):
        table = gmid.load(device, "tt")
        rows = table[(abs(table["l_um"] - 0.15) < 1e-6) & (abs(table["vds"] - 0.6) < 1e-6)]
        axis.semilogy(rows["gm_id"], rows["id_w"] * 1e6, label=f"{device}, L 0.15")
    axis.set_xlim(3, 25)
    axis.legend(fontsize=7)
    finish(figure, axis, "gm/ID (1/V)", "ID/W (uA/um)", out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/codgm3/spec")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    runs = pathlib.Path(args.runs)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    gain_by_code(runs / "steps" / "tt", out / "gain_by_code.png")
    gain_over_band(runs / "ac" / "tt", out / "gain_over_band.png")
    improvement_by_code(runs / "trim" / "tt" / "command.log", out / "improvement_by_code.png")
    gm_id_curves(out / "gm_id.png")


if __name__ == "__main__":
    main()
