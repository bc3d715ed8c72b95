#!/usr/bin/env python3
"""Model bench: the model's parameters from block simulations, and the model against the transistors.

At one corner (signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST), it runs the dnl deck and
benches/model_states.sp on the channel's cells, writes the parameters to params.txt in
the run folder, runs the model through one full-scale pulse in Icarus, runs the pulse
deck on the same cells, and prints the charges of both, err_pct (the worse phase's charge
difference) and each parameter as a figure.
"""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, pulse, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PARAMETERS = ["vddh", "i_bit0", "i_bit1", "i_bit2", "i_bit3", "i_bit4",
              "mirror_ratio", "g_sink", "g_source", "r_short"]

MODEL_SOURCES = ["model/dilstim_model.sv", "model/dilstim_randles.sv", "model/dilstim_model_pulse_tb.sv",
                 "rtl/dilstim_seq.sv", "rtl/dilstim_clock_gate.sv"]

# the transistor pulse runs the 32-cycle WAKE build (benches/seq_wake32.sp), so the model does too
MODEL_WAKE = 32


# decks on signoff's netlist

def subckt_names(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def compose(deck, header, netlist, root=ROOT):
    """A plain deck on signoff's cells: project includes inlined, leaf cells taken from the netlist.

    An included file that defines a subcircuit of the netlist is dropped, because the
    netlist holds that cell as signoff judges it. $ROOT becomes the project's folder.
    """
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: missing")
    with open(netlist) as handle:
        signed = subckt_names(handle.read())
    if not signed:
        raise MeasureError(f"{netlist}: no subcircuit")

    def expand(path, depth):
        if depth > 4:
            raise MeasureError(f"{path}: includes nest too deep")
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: missing")
        with open(path) as handle:
            lines = handle.read().replace("$ROOT", root).splitlines()
        out = []
        for line in lines:
            match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.I)
            if not match:
                out.append(line)
                continue
            target = match.group(1)
            if not os.path.isabs(target):
                target = os.path.join(root, target)
            if not os.path.isfile(target):
                raise MeasureError(f"{path}: included {target} is missing")
            with open(target) as handle:
                if subckt_names(handle.read()) & signed:
                    continue
            out.extend(expand(target, depth + 1))
        return out

    lines = expand(deck, 0)
    if not lines or lines[0].lstrip().startswith("."):
        raise MeasureError(f"{deck}: no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def run(command, folder, log):
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, log)) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} exited {result.returncode}, see {folder}/{log}")
    return text


def ngspice(deck_text, folder, name):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(deck_text)
    text = run(["ngspice", "-b", name + ".sp"], folder, name + ".log")
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise MeasureError(f"{name}: ngspice error: {errors[0].strip()}")


# parameters

def bit_currents(directory):
    """Sink current of each bit alone, less the zero-code current, from the dnl sweep."""
    code, current = read_table(os.path.join(directory, "dnl.dat"), ["code", "i_sink"])
    points = {}
    for c, i in zip(code, current):
        if c != int(c):
            raise MeasureError(f"code {c} is not whole")
        points[int(c)] = i
    needed = [0, 1, 2, 4, 8, 16]
    missing = [c for c in needed if c not in points]
    if missing:
        raise MeasureError(f"dnl.dat: codes missing: {missing}")
    bits = {}
    for k in range(5):
        value = points[1 << k] - points[0]
        if value <= 0:
            raise MeasureError(f"bit {k} sinks no current")
        bits[f"i_bit{k}"] = value
    return bits


def state_parameters(directory):
    """Mirror ratio, output conductances and short resistance from model_states.dat.

    Rows: 0 sink, 1 source, 2 short. i_ref is the current into the electrode at the
    reference point (mid-rail, or ret for the short), di and dv its move to the second
    point. Each conductance is -di/dv, as the model writes i = i_norton - g (v - v_norton).
    """
    state, current, di, dv = read_table(
        os.path.join(directory, "model_states.dat"), ["state", "i_ref", "di", "dv"])
    rows = {}
    for s, i, d_i, d_v in zip(state, current, di, dv):
        if s != int(s) or int(s) in rows:
            raise MeasureError(f"state {s} not whole or twice")
        rows[int(s)] = (i, d_i, d_v)
    missing = sorted(set(range(3)) - set(rows))
    if missing:
        raise MeasureError(f"model_states.dat: states missing: {missing}")

    (sink, sink_di, sink_dv), (source, source_di, source_dv), (_, short_di, short_dv) = (
        rows[0], rows[1], rows[2])
    if sink >= 0:
        raise MeasureError("the sink does not draw current out of the electrode")
    if source <= 0:
        raise MeasureError("the source does not drive current into the electrode")
    if sink_dv >= 0 or source_dv <= 0:
        raise MeasureError("the swing points do not lie either side of mid-rail")
    if short_dv == 0 or short_di * short_dv >= 0:
        raise MeasureError("the short carries no current against its voltage")
    return {
        "mirror_ratio": source / -sink,
        "g_sink": -sink_di / sink_dv,
        "g_source": -source_di / source_dv,
        "r_short": -short_dv / short_di,
    }


def parameters(directory, vddh):
    if vddh <= 0:
        raise MeasureError("vddh must be above zero")
    values = {"vddh": vddh}
    values.update(bit_currents(directory))
    values.update(state_parameters(directory))
    return values


def write_parameters(path, values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"parameters missing: {missing}")
    with open(path, "w") as handle:
        for name in PARAMETERS:
            handle.write(f"{name} {values[name]:.9e}\n")


# comparison

def agreement(model, transistor):
    """Worse phase's charge difference of the model against the transistors, in %."""
    errors = {}
    for name in ("qc_nc", "qa_nc"):
        if name not in model or name not in transistor:
            raise MeasureError(f"{name} missing")
        if transistor[name] <= 0:
            raise MeasureError(f"transistor {name} is not above zero")
        errors[name] = 100.0 * abs(model[name] - transistor[name]) / transistor[name]
    return max(errors.values()), errors


def figures(values, model, transistor):
    err, phases = agreement(model, transistor)
    out = [
        ("err_pct", err),
        ("qc_err_pct", phases["qc_nc"]),
        ("qa_err_pct", phases["qa_nc"]),
        ("qc_model_nc", model["qc_nc"]),
        ("qa_model_nc", model["qa_nc"]),
        ("qc_transistor_nc", transistor["qc_nc"]),
        ("qa_transistor_nc", transistor["qa_nc"]),
    ]
    out += [(f"i_bit{k}_ua", values[f"i_bit{k}"] * 1e6) for k in range(5)]
    out += [
        ("i_unit_ua", sum(values[f"i_bit{k}"] for k in range(5)) / 31 * 1e6),
        ("mirror_err_pct", (values["mirror_ratio"] - 1) * 100),
        ("g_sink_ns", values["g_sink"] * 1e9),
        ("g_source_ns", values["g_source"] * 1e9),
        ("r_short_ohm", values["r_short"]),
    ]
    return out


# runs

def run_model(folder, params, root=ROOT):
    os.makedirs(folder, exist_ok=True)
    sources = [os.path.join(root, name) for name in MODEL_SOURCES]
    run(["iverilog", "-g2012", "-s", "dilstim_model_pulse_tb",
         f"-Pdilstim_model_pulse_tb.WakeCycles={MODEL_WAKE}", "-o", "model.vvp"] + sources, folder, "iverilog.log")
    text = run(["vvp", "-n", "model.vvp", f"+params={params}", "+out=pulse.dat"], folder, "model.log")
    if re.search(r"\b(fatal|error)\b", text, re.I):
        raise MeasureError(f"the model reported an error, see {folder}/model.log")


def bench(directory, header, netlist, vddh, root=ROOT):
    blocks = os.path.join(directory, "blocks")
    ngspice(compose(os.path.join(root, "benches/dnl.sp"), header, netlist, root), blocks, "dnl")
    ngspice(compose(os.path.join(root, "benches/model_states.sp"), header, netlist, root), blocks, "model_states")
    values = parameters(blocks, vddh)
    params = os.path.join(directory, "params.txt")
    write_parameters(params, values)

    run_model(os.path.join(directory, "model"), params, root)
    model = dict(pulse(os.path.join(directory, "model")))

    transistor_folder = os.path.join(directory, "transistor")
    ngspice(compose(os.path.join(root, "benches/pulse.sp"), header, netlist, root), transistor_folder, "pulse")
    transistor = dict(pulse(transistor_folder))
    return figures(values, model, transistor)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vddh", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    for name in ("dir", "header", "netlist", "vddh"):
        if getattr(args, name) is None:
            print(f"model: no {name} (run it from signoff, or give --{name})", file=sys.stderr)
            return 1
    try:
        result = bench(os.path.abspath(args.dir), os.path.abspath(args.header),
                       os.path.abspath(args.netlist), args.vddh)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
