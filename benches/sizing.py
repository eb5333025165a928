#!/usr/bin/env python3
"""Thresholds, delays and energy of the logic cells, for the sizing study."""

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import tomllib

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from char.gates import GATES, drive, preset, transitions  # noqa: E402
from char.ngspice import MeasureError, ports, run_deck  # noqa: E402

TECH = os.path.join(ROOT, "tech", "slate.toml")
STUDY = os.path.join(ROOT, "study", "sizing.toml")
SLATEGEN = os.path.join(ROOT, "gen", "target", "release", "slategen")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


# Deck

def settings(path=TECH, section="sizing"):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)[section]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise MeasureError(f"cannot read [{section}] of {path} ({error})")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points) + ")"


def waveform(level, start, final, change_at, vdd, times):
    """Preset level, then the start value, then the edge or ramp at change_at."""
    settle, edge = times
    points = [(0, level * vdd), (settle, level * vdd), (settle + edge, start * vdd)]
    if final != start:
        points += [(change_at, start * vdd), (change_at + edge, final * vdd)]
    return points


def instance(name, subckt, pins, nodes, supply="vpwr"):
    wiring = []
    for pin in pins:
        if pin in ("VGND", "VNB"):
            wiring.append("0")
        elif pin in ("VPB", "VPWR"):
            wiring.append(supply)
        else:
            wiring.append(nodes[pin])
    return f"{name} {' '.join(wiring)} {subckt}"


def deck(gate, versions, pins, driver_pins, vdd, config, thresholds=True, delays=True):
    """Lines of one deck: a threshold or a delay instance per version and transition."""
    if thresholds == delays:
        raise MeasureError("thresholds and delays are measured in runs of their own")
    settle = config["settle_ns"]
    edge = config["edge_ns"]
    ramp = config["ramp_ns"]
    change = 2 * settle
    lines = [f"vdd vpwr 0 {vdd}"]
    measures = []
    probes = []
    half = vdd / 2
    for label, subckt in versions.items():
        for move in transitions(gate):
            tag = f"{label}_{move.label()}"
            level = preset(gate, move.state)
            start = 0 if move.rising else 1
            final = 1 - start
            if thresholds:
                nodes = {gate.output: f"z_t_{tag}"}
                for pin in gate.inputs:
                    nodes[pin] = f"in_t_{tag}_{pin}"
                    begin = move.side.get(pin, start)
                    end = move.side.get(pin, final)
                    points = waveform(level, begin, begin, change, vdd, (settle, edge))
                    if pin == move.pin:
                        points += [(change, begin * vdd), (change + ramp, end * vdd)]
                    lines.append(f"v_t_{tag}_{pin} {nodes[pin]} 0 {pwl(points)}")
                lines.append(instance(f"xt_{tag}", subckt, pins[subckt], nodes))
                direction = "rise" if (final == 1) != gate.inverting else "fall"
                measures.append(f".meas tran thr_{tag} find v({nodes[move.pin]}) when v({nodes[gate.output]})={half} {direction}=1 td={change}n")
                probes.append((tag, nodes[move.pin], nodes[gate.output]))
            if delays:
                nodes = {gate.output: f"z_d_{tag}"}
                for pin in gate.inputs:
                    nodes[pin] = f"in_d_{tag}_{pin}"
                    begin = move.side.get(pin, start)
                    end = move.side.get(pin, final)
                    if pin == move.pin:
                        # the driver inverts, so its own input carries the complement
                        points = waveform(1 - level, 1 - begin, 1 - end, change, vdd, (settle, edge))
                        lines.append(f"v_d_{tag}_{pin} drv_{tag} 0 {pwl(points)}")
                        lines.append(instance(f"xdrv_{tag}", "inv_1", driver_pins, {"A": f"drv_{tag}", "Y": nodes[pin]}))
                    else:
                        points = waveform(level, begin, begin, change, vdd, (settle, edge))
                        lines.append(f"v_d_{tag}_{pin} {nodes[pin]} 0 {pwl(points)}")
                lines.append(f"v_s_{tag} s_{tag} 0 {vdd}")
                lines.append(instance(f"xd_{tag}", subckt, pins[subckt], nodes, supply=f"s_{tag}"))
                for load in range(config["load_inputs"]):
                    lines.append(instance(f"xl{load}_{tag}", "inv_1", driver_pins, {"A": nodes[gate.output], "Y": f"l{load}_{tag}"}))
                output = "rise" if (final == 1) != gate.inverting else "fall"
                measures.append(
                    f".meas tran tpd_{tag} trig v({nodes[move.pin]}) val={half} td={change}n {'rise' if final else 'fall'}=1 "
                    f"targ v({nodes[gate.output]}) val={half} td={change}n {output}=1"
                )
                stop = change + config["window_ns"]
                measures.append(f".meas tran q_{tag} integ i(v_s_{tag}) from={change - settle / 2}n to={stop}n")
    stop = change + (ramp + settle if thresholds else config["window_ns"] + settle)
    largest = config["max_step_ns"] if thresholds else config["delay_max_step_ns"]
    control = [
        ".control",
        f"tran {config['step_ns']}n {stop}n 0 {largest}n",
    ]
    for tag, source, output in probes:
        control.append(f"wrdata curve_{tag}.txt v({source}) v({output})")
    control += [".endc"]
    return lines + measures + control


# Runs

def parse_measures(log):
    values = {}
    failed = set()
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\b", line)
        if match and not line.strip().startswith(("Circuit", "Reference")):
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
        missing = re.match(r"\s*(?:Error: measure\s+|\.?meas\w*\s+\w+\s+)(\w+).*failed", line, re.I)
        if missing:
            failed.add(missing.group(1).lower())
    return values, failed


def read_curve(path, after_ns):
    """Input and output of a ramp, from after_ns on."""
    try:
        data = numpy.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {os.path.basename(path)} ({error})")
    if data.ndim != 2 or data.shape[1] < 4:
        raise MeasureError(f"{os.path.basename(path)} holds no input and output columns")
    late = data[:, 0] >= after_ns * 1e-9
    return data[late, 1], data[late, 3]


def levels(vin, vout, grid_mv=1.0):
    """V_IL, V_IH (where the magnitude of the gain is 1), V_OL and V_OH of one ramp branch."""
    order = numpy.argsort(vin, kind="stable")
    vin, vout = vin[order], vout[order]
    keep = numpy.concatenate(([True], numpy.diff(vin) > 1e-9))
    vin, vout = vin[keep], vout[keep]
    if len(vin) < 3:
        raise MeasureError("the ramp has too few points")
    grid = numpy.arange(vin[0], vin[-1], grid_mv / 1000)
    out = numpy.interp(grid, vin, vout)
    gain = numpy.abs(numpy.gradient(out, grid))
    steep = numpy.nonzero(gain >= 1)[0]
    if len(steep) == 0:
        raise MeasureError("the gain never reaches 1")
    return grid[steep[0]], grid[steep[-1]], float(numpy.min(vout)), float(numpy.max(vout))


def measure(gate, versions, pins, driver_pins, header, netlists, folder, vdd, config, thresholds=True, delays=True, name="run"):
    """Figures per version: thresholds, levels, delays and energy per transition."""
    body = deck(gate, versions, pins, driver_pins, vdd, config, thresholds, delays)
    log = run_deck(folder, name, header, netlists, body)
    values, failed = parse_measures(log)
    results = {}
    for label in versions:
        moves = []
        for move in transitions(gate):
            tag = f"{label}_{move.label()}"
            entry = {"transition": move}
            if thresholds:
                key = f"thr_{tag}".lower()
                if key in failed or key not in values:
                    raise MeasureError(f"{label}: the output never crosses {vdd / 2:g} V on {move.describe()}")
                entry["threshold"] = values[key]
                vin, vout = read_curve(os.path.join(folder, f"curve_{tag}.txt"), 2 * config["settle_ns"])
                entry["vil"], entry["vih"], entry["vol"], entry["voh"] = levels(vin, vout)
            if delays:
                for key in (f"tpd_{tag}".lower(), f"q_{tag}".lower()):
                    if key in failed or key not in values:
                        raise MeasureError(f"{label}: no {key.split('_')[0]} on {move.describe()}")
                entry["delay"] = values[f"tpd_{tag}".lower()]
                entry["energy"] = -values[f"q_{tag}".lower()] * vdd
                entry["output_rises"] = move.rising != gate.inverting
            moves.append(entry)
        results[label] = moves
    return results


# Figures

def threshold_error(moves, vdd):
    """Worst distance of any threshold from VDD/2, in V."""
    return max(abs(move["threshold"] - vdd / 2) for move in moves)


def delay_mismatch(moves):
    """|mean t_pLH - mean t_pHL| over the mean of the two, in percent."""
    rising = [move["delay"] for move in moves if move["output_rises"]]
    falling = [move["delay"] for move in moves if not move["output_rises"]]
    if not rising or not falling:
        raise MeasureError("delays of only one output edge")
    plh = sum(rising) / len(rising)
    phl = sum(falling) / len(falling)
    return abs(plh - phl) / ((plh + phl) / 2) * 100, plh, phl


# Bench

def choices(path=STUDY):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        return {cell: entry["ships"] for cell, entry in table.items()}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise MeasureError(f"cannot read {path} ({error})")


def version_cells(cell, ships):
    other = "centred" if ships == "ratio" else "ratio"
    return {ships: cell, other: f"study_{cell}_{other}"}


def study_cell(cell, ships, header, netlists, folder, vdd, config):
    """Both sizings of one cell: thresholds and delays, each in an ngspice run of its own."""
    gate = GATES[cell]
    versions = version_cells(cell, ships)
    text = subcircuits(netlists, header)
    pins = {name: ports(text, name) for name in versions.values()}
    driver = ports(text, "inv_1")
    statement = f'.include "{header}"\n'
    place = os.path.join(folder, cell)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        ramps = pool.submit(measure, gate, versions, pins, driver, statement, netlists, place, vdd, config, delays=False, name="thresholds")
        edges = pool.submit(measure, gate, versions, pins, driver, statement, netlists, place, vdd, config, thresholds=False, name="delays")
        thresholds, delays = ramps.result(), edges.result()
    return {version: summary(thresholds[version], delays[version], vdd) for version in versions}


def summary(thresholds, delays, vdd):
    """Figures of one version in mV, ps and fJ, with a row per transition."""
    moves = [dict(a, **{key: b[key] for key in ("delay", "energy", "output_rises")}) for a, b in zip(thresholds, delays)]
    mismatch, plh, phl = delay_mismatch(moves)
    rows = []
    for move in moves:
        rows.append({
            "transition": move["transition"].describe(),
            "label": move["transition"].label().lower(),
            "threshold_mv": move["threshold"] * 1000,
            "vil_mv": move["vil"] * 1000,
            "vih_mv": move["vih"] * 1000,
            "nm_low_mv": (move["vil"] - move["vol"]) * 1000,
            "nm_high_mv": (move["voh"] - move["vih"]) * 1000,
            "delay_ps": move["delay"] * 1e12,
            "output_rises": move["output_rises"],
            "energy_fj": move["energy"] * 1e15,
        })
    return {
        "threshold_error_mv": threshold_error(moves, vdd) * 1000,
        "delay_mismatch_pct": mismatch,
        "tplh_ps": plh * 1e12,
        "tphl_ps": phl * 1e12,
        "energy_fj": sum(move["energy"] for move in moves) / len(moves) * 1e15,
        "transitions": rows,
    }


def subcircuits(netlists, header):
    """Text of the netlists and of the project's netlists that the header includes."""
    paths = list(netlists)
    with open(header) as handle:
        for line in handle:
            match = re.match(r'(?i)\.include\s+"?([^"\s]+\.spice)"?', line)
            if match and os.path.isfile(match.group(1)):
                paths.append(match.group(1))
    text = ""
    for path in paths:
        with open(path) as handle:
            text += handle.read()
    return text


def schematic_corner():
    """The corner of the runs on the schematics, [bench] of study/search.toml."""
    try:
        with open(os.path.join(ROOT, "study", "search.toml"), "rb") as handle:
            return tomllib.load(handle)["bench"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise MeasureError(f"cannot read [bench] of study/search.toml ({error})")


def model_header(bench):
    models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    return f".lib {models} {bench['corner']}\n.temp {bench['temp']}\n"


def fold_netlists(schematics, folder):
    """The fold stage's netlist of each schematic, as slategen draws its fingers, by schematic."""
    folder = os.path.abspath(folder)
    try:
        done = subprocess.run([SLATEGEN, "--tech", TECH, "--fold", "--out", folder, *schematics],
                              capture_output=True, text=True, cwd=ROOT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MeasureError(f"cannot run {SLATEGEN} ({error})")
    if done.returncode != 0:
        raise MeasureError(f"slategen --fold failed: {(done.stderr or done.stdout).strip()}")
    found = {}
    for schematic in schematics:
        with open(os.path.join(ROOT, schematic)) as handle:
            name = subckt_name(handle.read())
        path = os.path.join(folder, "fold", f"{name}.spice")
        if not os.path.isfile(path):
            raise MeasureError(f"slategen --fold wrote no netlist of {schematic}")
        found[schematic] = path
    return found


def schematic_run(folder, cells):
    """Header and netlist of a run on the fold stage's netlists of the schematics."""
    bench = schematic_corner()
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    study = sorted(os.path.join("study", name) for name in os.listdir(os.path.join(ROOT, "study")) if name.endswith(".spice"))
    library = [os.path.join("cells", f"{cell}.spice") for cell in dict.fromkeys(["inv_1"] + cells)]
    folded = fold_netlists(library + study, folder)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(model_header(bench))
        handle.writelines(f'.include "{folded[path]}"\n' for path in study)
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for path in library:
            with open(folded[path]) as source:
                handle.write(source.read())
    return header, netlist, folder, bench["vdd"]


def subckt_name(text):
    match = re.search(r"(?im)^\.subckt\s+(\S+)", text)
    if not match:
        raise MeasureError("the schematic holds no .subckt")
    return match.group(1)


def main():
    parser = argparse.ArgumentParser(description="The sizing bench: both sizings of each logic cell.")
    parser.add_argument("--cells", nargs="*", help="cells to measure (default: every cell of study/sizing.toml)")
    parser.add_argument("--schematic", metavar="FOLDER", help="measure the schematics in FOLDER instead of what signoff gives")
    args = parser.parse_args()

    try:
        config = settings()
        chosen = choices()
        if args.schematic:
            header, netlist, folder, vdd = schematic_run(args.schematic, list(chosen))
        else:
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            folder = os.environ["SIGNOFF_DIR"]
            vdd = float(os.environ["SIGNOFF_VDD"])
    except (MeasureError, KeyError, ValueError) as error:
        print(f"sizing: cannot start ({error})", file=sys.stderr)
        return 1
    cells = args.cells or list(chosen)

    crashed = False
    found = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(len(cells), os.cpu_count() or 1)) as pool:
        jobs = {cell: pool.submit(study_cell, cell, chosen[cell], header, [netlist], folder, vdd, config) for cell in cells}
        for cell, job in jobs.items():
            try:
                versions = job.result()
            except MeasureError as error:
                # a failed measure voids this cell's figures and no other
                print(f"sizing: {cell}: {error}", file=sys.stderr)
                crashed = crashed or str(error).startswith("ngspice failed")
                for version in ("ratio", "centred"):
                    print(f"{cell}_{version}_delay_mismatch_pct = failed")
                    print(f"{cell}_{version}_threshold_error_mv = failed")
                continue
            for version, figures in versions.items():
                for name in ("threshold_error_mv", "delay_mismatch_pct", "tplh_ps", "tphl_ps", "energy_fj"):
                    print(f"{cell}_{version}_{name} = {figures[name]:.6g}")
            found[cell] = versions
    with open(os.path.join(folder, "sizing.json"), "w") as handle:
        json.dump(found, handle, indent=1)
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
