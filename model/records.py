#!/usr/bin/env python3
"""Long records of the channel model: imbalance over codes and corners, and the residue of a
pulse train, each with the mirror ratio moved by its 3 sigma error."""

import argparse
import os
import re
import subprocess
import sys
import time

CODES = range(1, 32)
SHIFTS = (-1, 0, 1)


class RecordError(Exception):
    pass


# parameter files

def mirror_ratio(text):
    """The one mirror_ratio of a parameter file."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "mirror_ratio":
            if len(words) != 2:
                raise RecordError(f"mirror_ratio line does not parse: {line!r}")
            try:
                found.append(float(words[1]))
            except ValueError:
                raise RecordError(f"mirror_ratio line does not parse: {line!r}") from None
    if len(found) != 1:
        raise RecordError(f"{len(found)} mirror_ratio lines, expected 1")
    if not found[0] > 0:
        raise RecordError(f"mirror_ratio {found[0]} is not positive")
    return found[0]


def shifted(text, sigmas, three_sigma_pct):
    """The parameter file with its mirror ratio moved by sigmas times the 3 sigma error."""
    ratio = mirror_ratio(text) * (1.0 + sigmas * three_sigma_pct / 100.0)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "mirror_ratio":
            line = f"mirror_ratio {ratio:.12g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def read(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as stream:
        stream.write(text)


# simulator output

def figures(output, names):
    """Values of the lines 'name = value', each of which must appear exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.MULTILINE)
        if len(found) != 1:
            raise RecordError(f"{len(found)} lines '{name} = ...', expected 1")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise RecordError(f"'{name} = {found[0]}' is not a number") from None
    return values


def imbalance_pct(qc, qa):
    if not (qc > 0 and qa > 0):
        raise RecordError(f"a phase has no charge of its sign (qc {qc}, qa {qa})")
    return 100.0 * (qc - qa) / qc


def worst(values):
    """The (value, label) pair of largest magnitude; the first one wins a tie."""
    if not values:
        raise RecordError("nothing to pick a worst from")
    best = values[0]
    for value, label in values[1:]:
        if abs(value) > abs(best[0]):
            best = (value, label)
    return best


def simulate(command):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"{' '.join(command)} exited with {result.returncode}:\n"
                          f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


# records

def codes_table(rows):
    lines = ["| Code | Corner | -3 sigma (%) | Nominal (%) | +3 sigma (%) |",
             "|---|---|---|---|---|"]
    for code, corner, low, nominal, high in rows:
        lines.append(f"| {code} | {corner} | {low:+.4f} | {nominal:+.4f} | {high:+.4f} |")
    return "\n".join(lines) + "\n"


def record_codes(args):
    start = time.monotonic()
    rows = []
    for corner in args.corners.split():
        text = read(os.path.join(args.params_dir, corner, "params.txt"))
        files = {}
        for sigmas in SHIFTS:
            files[sigmas] = os.path.join(args.out, "params", f"{corner}_{sigmas:+d}.params")
            write(files[sigmas], shifted(text, sigmas, args.mirror_3sigma_pct))
        for code in CODES:
            row = [code, corner]
            for sigmas in SHIFTS:
                output = simulate([args.bench, f"+params={files[sigmas]}", f"+code={code}"])
                charge = figures(output, ["qc_nc", "qa_nc"])
                row.append(imbalance_pct(charge["qc_nc"], charge["qa_nc"]))
            rows.append(tuple(row))
    elapsed = time.monotonic() - start

    table = codes_table(rows)
    write(os.path.join(args.out, "model_codes.md"), table)
    write(os.path.join(args.out, "model_codes.csv"),
          "code,corner,minus_3sigma_pct,nominal_pct,plus_3sigma_pct\n"
          + "".join(f"{code},{corner},{low:.6f},{nominal:.6f},{high:.6f}\n"
                    for code, corner, low, nominal, high in rows))
    print(table, end="")
    for column, name in ((2, "-3 sigma"), (3, "nominal"), (4, "+3 sigma")):
        value, label = worst([(row[column], f"code {row[0]}, {row[1]}") for row in rows])
        print(f"worst imbalance at {name}: {value:+.4f} % ({label})")
    value, label = worst([(row[column], f"code {row[0]}, {row[1]}") for row in rows for column in (2, 4)])
    verdict = "met" if abs(value) <= args.limit_pct else "missed"
    print(f"imbalance within {args.limit_pct} % at 3 sigma: {verdict} ({value:+.4f} %, {label})")
    print(f"model-codes: {len(rows) * len(SHIFTS)} runs in {elapsed:.1f} s")
    return 0 if verdict == "met" else 1


TRAIN_FIGURES = ["pulses", "residual_worst_uv", "residual_worst_pulse", "residual_last_uv",
                 "vc_after_last_anodic_mv"]


def record_train(args):
    text = read(args.params)
    lines = ["| Mirror | Pulses | Worst residual (uV) | At pulse | After the last pulse (uV) "
             "| Cdl after the last anodic phase (mV) | Run time (s) |",
             "|---|---|---|---|---|---|---|"]
    for sigmas in (1, -1):
        path = os.path.join(args.out, "params", f"train_{sigmas:+d}.params")
        write(path, shifted(text, sigmas, args.mirror_3sigma_pct))
        start = time.monotonic()
        output = simulate([args.bench, f"+params={path}", f"+pulses={args.pulses}",
                           f"+period_us={args.period_us}"])
        elapsed = time.monotonic() - start
        values = figures(output, TRAIN_FIGURES)
        if values["pulses"] != args.pulses:
            raise RecordError(f"{values['pulses']:.0f} pulses ran, expected {args.pulses}")
        lines.append(f"| {sigmas * 3:+d} sigma | {args.pulses} | {values['residual_worst_uv']:.3g} "
                     f"| {values['residual_worst_pulse']:.0f} | {values['residual_last_uv']:.3g} "
                     f"| {values['vc_after_last_anodic_mv']:+.4f} | {elapsed:.1f} |")
    table = "\n".join(lines) + "\n"
    write(os.path.join(args.out, "model_train.md"), table)
    print(table, end="")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    codes = commands.add_parser("codes", help="imbalance over every code at each corner")
    codes.add_argument("--bench", required=True, help="the model's pulse bench, built")
    codes.add_argument("--params-dir", required=True, help="folder of CORNER/params.txt")
    codes.add_argument("--corners", required=True, help="corners, separated by spaces")
    codes.add_argument("--mirror-3sigma-pct", type=float, required=True)
    codes.add_argument("--limit-pct", type=float, required=True)
    codes.add_argument("--out", required=True)

    train = commands.add_parser("train", help="residue of a full-scale pulse train")
    train.add_argument("--bench", required=True, help="the model's train bench, built")
    train.add_argument("--params", required=True)
    train.add_argument("--pulses", type=int, required=True)
    train.add_argument("--period-us", type=int, required=True)
    train.add_argument("--mirror-3sigma-pct", type=float, required=True)
    train.add_argument("--out", required=True)

    args = parser.parse_args(argv)
    try:
        return record_codes(args) if args.command == "codes" else record_train(args)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
