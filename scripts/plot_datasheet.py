#!/usr/bin/env python3
"""Datasheet plots from the runs' data: pulse, linearity, imbalance, output curves, mismatch."""

import argparse
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError, dnl_steps, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold"]
SIZE = (6.0, 3.6)


def figure(title):
    fig, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def pulse(model_run, out):
    fig, axes = figure("Biphasic pulse into the bench load, code 31, tt, 3.0 V")
    for folder, label, style in (("transistor", "extracted core (c)", "-"), ("model", "model", "--")):
        time, current = read_table(os.path.join(model_run, folder, "pulse.dat"), ["time", "i_load"])
        axes.plot([t * 1e6 for t in time], [i * 1e6 for i in current], style, label=label, linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("electrode current (uA)")
    axes.legend(fontsize=8)
    save(fig, os.path.join(out, "plot_pulse.png"))


def sweep_points(path):
    code, current = read_table(path, ["code", "i_sink"])
    return {int(round(c)): i for c, i in zip(code, current)}


def linearity(model_run, signoff_run, out):
    nominal = sweep_points(os.path.join(model_run, "blocks", "dnl.dat"))
    samples = [sweep_points(path) for path in
               sorted(glob.glob(os.path.join(signoff_run, "dnl", "tt_sample_*", "dnl.dat")))]
    if not samples:
        raise MeasureError(f"no dnl samples at tt under {signoff_run}/dnl")
    fig, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]), dpi=100)
    codes = list(range(32))
    left.plot(codes, [nominal[c] * 1e6 for c in codes], "o-", markersize=3)
    left.set_xlabel("code")
    left.set_ylabel("sink current (uA)")
    left.set_title("Sink current, tt, no mismatch", fontsize=10)
    left.grid(True, alpha=0.3)
    for points in samples:
        right.plot(codes[1:], dnl_steps(points)[1], color="0.6", linewidth=0.7)
    right.plot(codes[1:], dnl_steps(nominal)[1], "k-", linewidth=1.2, label="no mismatch")
    right.set_xlabel("code")
    right.set_ylabel("DNL (LSB)")
    right.set_title(f"DNL, tt, {len(samples)} mismatch samples in grey", fontsize=10)
    right.grid(True, alpha=0.3)
    right.legend(fontsize=8)
    save(fig, os.path.join(out, "plot_dnl.png"))


def post_figure(folder, name):
    path = os.path.join(folder, "post.log")
    with open(path) as handle:
        found = re.findall(rf"^{name} = (\S+)$", handle.read(), re.M)
    if len(found) != 1:
        raise MeasureError(f"{path}: no single {name} line")
    return float(found[0])


def imbalance_by_code(records, signoff_run, out):
    with open(os.path.join(records, "model_codes.csv")) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasureError("model_codes.csv is empty")
    fig, axes = figure("Imbalance against code: model, band at +/- 3 sigma of the mirror;\n"
                       "dots: extracted core (c), no mismatch")
    for corner in CORNERS:
        mine = [row for row in rows if row["corner"] == corner]
        if not mine:
            continue
        codes = [int(row["code"]) for row in mine]
        nominal = [float(row["nominal_pct"]) for row in mine]
        low = [float(row["minus_3sigma_pct"]) for row in mine]
        high = [float(row["plus_3sigma_pct"]) for row in mine]
        line, = axes.plot(codes, nominal, label=corner, linewidth=1)
        axes.fill_between(codes, low, high, color=line.get_color(), alpha=0.12)
        # the transistors at codes 1 and 31 without mismatch, 3.0 V
        points = [(code, os.path.join(signoff_run, "pulse", folder))
                  for code, folder in ((1, f"{corner}_code_1_vdd_3.0"), (31, corner))]
        points = [(code, folder) for code, folder in points if os.path.isdir(folder)]
        axes.plot([code for code, _ in points], [post_figure(folder, "imb_pct") for _, folder in points],
                  "o", color=line.get_color(), markersize=4)
    axes.axhline(1.5, color="k", linewidth=0.8)
    axes.axhline(-1.5, color="k", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("(Qc - Qa)/Qc (%)")
    axes.legend(fontsize=8, ncol=4)
    save(fig, os.path.join(out, "plot_imbalance_code.png"))


def output_curves(output_run, out):
    fig, axes = figure("Output current against electrode voltage, code 31, extracted core (c)")
    found = 0
    for path in sorted(glob.glob(os.path.join(output_run, "*_vdd_*", "output.dat"))):
        match = re.search(r"([a-z_]+)_vdd_([0-9.]+)$", os.path.basename(os.path.dirname(path)))
        if not match:
            continue
        corner, vdd = match.group(1), float(match.group(2))
        v, sink, source = read_table(path, ["v_elec", "i_sink", "i_source"])
        style = "-" if vdd < 4 else "--"
        line, = axes.plot(v, [-i * 1e6 for i in sink], style, linewidth=1, label=f"{corner} {vdd:.1f} V")
        axes.plot(v, [i * 1e6 for i in source], style, linewidth=1, color=line.get_color())
        for edge in (0.7, vdd - 0.7):
            axes.axvline(edge, color=line.get_color(), linewidth=0.5, alpha=0.5)
        found += 1
    if not found:
        raise MeasureError(f"no output runs under {output_run}")
    axes.set_ylim(250, 330)
    axes.set_xlabel("electrode voltage (V)")
    axes.set_ylabel("|current| (uA), sink and source")
    axes.legend(fontsize=8)
    save(fig, os.path.join(out, "plot_output.png"))


def sample_imbalances(signoff_run, corner):
    folders = sorted(glob.glob(os.path.join(signoff_run, "pulse", f"{corner}_sample_*")))
    return [post_figure(folder, "imb_pct") for folder in folders]


def histogram(signoff_run, out):
    fig, axes = figure("Imbalance of the mismatch samples, code 31, extracted core (c)")
    total = 0
    for corner in CORNERS:
        values = sample_imbalances(signoff_run, corner)
        if values:
            axes.hist(values, bins=10, alpha=0.5, label=f"{corner} ({len(values)})")
            total += len(values)
    if not total:
        raise MeasureError(f"no pulse samples under {signoff_run}/pulse")
    axes.set_xlabel("(Qc - Qa)/Qc (%)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    save(fig, os.path.join(out, "plot_histogram.png"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff-run", default="build/signoff/dilstim/spec",
                        help="spec folder of a signoff run of signoff/dilstim.toml")
    parser.add_argument("--model-run", default=None,
                        help="the model bench's tt run folder (default: under --signoff-run)")
    parser.add_argument("--output-run", default="build/signoff/datasheet.sim.output/spec/output")
    parser.add_argument("--records", default="build/records")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    model_run = args.model_run or os.path.join(args.signoff_run, "model", "tt")
    try:
        pulse(model_run, args.out)
        linearity(model_run, args.signoff_run, args.out)
        imbalance_by_code(args.records, args.signoff_run, args.out)
        output_curves(args.output_run, args.out)
        histogram(args.signoff_run, args.out)
    except (MeasureError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
