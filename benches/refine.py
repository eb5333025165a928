#!/usr/bin/env python3
"""One sweep of a device group on drawn and extracted candidates, after the schematic search."""

import argparse
import concurrent.futures
import os
import subprocess
import sys
import tomllib

import search
import sizing

ROOT = sizing.ROOT
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "magic", "sky130A.magicrc")


def candidate_template(folder, cell, names):
    """A copy of the template in which every candidate takes the held-contact setting of its cell."""
    path = os.path.join(ROOT, "tech", "slate.toml")
    with open(path, "rb") as handle:
        setting = tomllib.load(handle)["held_contacts"].get(cell)
    if setting is None:
        raise sizing.MeasureError(f"{cell}: tech/slate.toml has no [held_contacts] setting for it")
    with open(path) as handle:
        text = handle.read()
    lines = "".join(f'{name} = "{setting}"\n' for name in names)
    copy = os.path.join(folder, "slate.toml")
    with open(copy, "w") as handle:
        handle.write(text.replace("[held_contacts]\n", "[held_contacts]\n" + lines, 1))
    return copy


def draw(schematic, name, folder, python, template):
    """Draw and extract one candidate; returns its netlist."""
    generator = os.path.join(ROOT, "gen", "target", "release", "slategen")
    done = subprocess.run([generator, "--python", python, "--tech", template, "--out", folder, schematic],
                          capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise sizing.MeasureError(f"slategen failed on {name}: {done.stderr.strip() or done.stdout.strip()}")
    netlist = os.path.join(folder, "study", f"{name}.spice")
    work = os.path.join(folder, "study", name)
    os.makedirs(work, exist_ok=True)
    environment = dict(os.environ, SLATE_CELL=name, SLATE_MAG=os.path.join(folder, "mag"), SLATE_WORK=work, SLATE_SPICE=netlist)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, os.path.join(ROOT, "benches", "extract.tcl")],
                          capture_output=True, text=True, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL)
    if done.returncode != 0 or not os.path.isfile(netlist):
        raise sizing.MeasureError(f"extraction failed on {name}: {done.stdout[-500:]}")
    return netlist


def main():
    parser = argparse.ArgumentParser(description="Sweep one device group of a cell on extracted layouts.")
    parser.add_argument("cell")
    parser.add_argument("version", choices=["ratio", "centred"])
    parser.add_argument("--devices", nargs="+", required=True, help="devices that take each width")
    parser.add_argument("--widths", nargs="+", type=float, required=True, help="candidate widths in um")
    parser.add_argument("--base", required=True, help="schematic whose other widths stay as they are")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "refine"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args()

    bench = sizing.schematic_corner()
    config = sizing.settings()
    folder = os.path.abspath(os.path.join(args.out, f"{args.cell}_{args.version}"))
    os.makedirs(folder, exist_ok=True)
    with open(args.base) as handle:
        text = handle.read()
    base = text.split(".subckt", 1)[1].split()[0]
    python = os.path.join(ROOT, "build", "venv", "bin", "python")

    # candidates and the driver
    names = [f"cand_{args.cell}_{number}" for number in range(len(args.widths))]
    template = candidate_template(folder, args.cell, names)
    jobs = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for name, width in zip(names, args.widths):
            path = os.path.join(folder, f"{name}.spice")
            with open(path, "w") as handle:
                handle.write(search.with_widths(text, base, name, {device: width for device in args.devices}))
            jobs[name] = pool.submit(draw, path, name, folder, python, template)
        jobs["inv_1"] = pool.submit(draw, os.path.join(ROOT, "cells", "inv_1.spice"), "inv_1", folder, python, template)
        netlists = {name: job.result() for name, job in jobs.items()}

    files = list(netlists.values())
    merged = sizing.subcircuits(files, os.devnull)
    versions = {f"c{number}": f"cand_{args.cell}_{number}" for number in range(len(args.widths))}
    pins = {name: sizing.ports(merged, name) for name in versions.values()}
    header = sizing.model_header(bench)
    centred = args.version == "centred"
    results = sizing.measure(sizing.GATES[args.cell], versions, pins, sizing.ports(merged, "inv_1"), header, files,
                             folder, bench["vdd"], config, thresholds=centred, delays=not centred, name="sweep")
    print(f"# {args.cell} {args.version}: {' '.join(args.devices)} on extracted candidates")
    for number, width in enumerate(args.widths):
        moves = results[f"c{number}"]
        if centred:
            print(f"{width:.3f} threshold_error_mv = {sizing.threshold_error(moves, bench['vdd']) * 1000:.2f}  "
                  + " ".join(f"{move['transition'].label()}={move['threshold'] * 1000:.1f}" for move in moves))
        else:
            mismatch, plh, phl = sizing.delay_mismatch(moves)
            print(f"{width:.3f} delay_mismatch_pct = {mismatch:.2f} tplh_ps = {plh * 1e12:.1f} tphl_ps = {phl * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
