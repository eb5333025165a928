#!/usr/bin/env python3
"""Hold margin of the hysteresis cells while their inputs are partly nulled."""

import argparse
import concurrent.futures
import itertools
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from char.gates import GATES  # noqa: E402
from char.ngspice import MeasureError, ports, printed, run_deck  # noqa: E402
import sizing  # noqa: E402

# cell, and the name its figures go under
CELLS = {"th22_1": "th22", "th23w2_1": "th23w2"}


def sequences(gate, held):
    """Every run of moves that leaves the output at held, from all inputs at held.

    A move takes one input, or two together, away from the level that set the output.
    Every run is listed, so each state on the way is the end of some run.
    """
    found = []

    def walk(values, path):
        waiting = [name for name in gate.inputs if values[name] == held]
        for size in (1, 2):
            for names in itertools.combinations(waiting, size):
                after = dict(values, **{name: 1 - held for name in names})
                if gate.next(after, held) != held:
                    continue
                found.append(path + [names])
                walk(after, path + [names])

    walk({name: held for name in gate.inputs}, [])
    return found


def describe(path):
    return ", then ".join(" and ".join(names) for names in path)


def levels(gate, held, path, config):
    """(time in ns, level) points of each input, and its final level."""
    settle, edge, hold = config["settle_ns"], config["edge_ns"], config["hold_ns"]
    points = {name: [(0.0, held)] for name in gate.inputs}
    final = {name: held for name in gate.inputs}
    for step, names in enumerate(path):
        at = settle + step * hold
        for name in names:
            points[name] += [(at, held), (at + edge, 1 - held)]
            final[name] = 1 - held
    return points, final


def deck(cell, pins, driver, vdd, config):
    """Lines of one deck: an instance per run, driven through inv_1, then an operating point."""
    gate = GATES[cell]
    runs = [(held, path) for held in (1, 0) for path in sequences(gate, held)]
    if not any(held for held, _ in runs) or all(held for held, _ in runs):
        raise MeasureError(f"{cell} has no run that holds both levels")
    stop = config["settle_ns"] + (max(len(path) for _, path in runs) + 1) * config["hold_ns"]
    lines = [f"vdd vpwr 0 {vdd}"]
    nodesets = []
    measures = []
    tags = []
    for index, (held, path) in enumerate(runs):
        tag = f"{'h' if held else 'l'}{index}"
        tags.append((tag, held, path))
        points, final = levels(gate, held, path, config)
        nodes = {gate.output: f"z_{tag}"}
        for pin in gate.inputs:
            # the driver inverts, so its own input carries the complement
            nodes[pin] = f"in_{tag}_{pin}"
            wave = sizing.pwl([(time, (1 - level) * vdd) for time, level in points[pin]])
            lines.append(f"v_{tag}_{pin} drv_{tag}_{pin} 0 dc {(1 - final[pin]) * vdd:g} {wave}")
            lines.append(sizing.instance(f"xdrv_{tag}_{pin}", "inv_1", driver, {"A": f"drv_{tag}_{pin}", "Y": nodes[pin]}))
        lines.append(sizing.instance(f"x_{tag}", cell, pins, nodes))
        nodesets.append(f".nodeset v(z_{tag})={held * vdd:g} v(x_{tag}.zn)={(1 - held) * vdd:g}")
        measures.append(f"meas tran tran_{tag} {'min' if held else 'max'} v(z_{tag}) from={config['settle_ns']}n to={stop}n")
    control = [".control", f"tran {config['step_ns']}n {stop}n 0 {config['max_step_ns']}n"] + measures
    # The operating point starts from the held state and keeps it only where the cell
    # drives it, so a node that only its charge holds settles where leakage puts it.
    control += ["op"]
    for tag, _, _ in tags:
        control += [f"let op_{tag} = v(z_{tag})", f'echo "op_{tag} = $&op_{tag}"']
    control += [".endc"]
    return lines + nodesets + control, tags


def measure(cell, header, netlists, folder, vdd, config):
    """The excursion of every run in the transient and at the operating point, as shares of VDD."""
    try:
        text = sizing.subcircuits(netlists, header)
    except OSError as error:
        raise MeasureError(f"cannot read the netlists ({error})")
    body, tags = deck(cell, ports(text, cell), ports(text, "inv_1"), vdd, config)
    log = run_deck(folder, f"hold_{cell}", f'.include "{header}"\n', netlists, body, title="hold bench")
    # Stepping drops the nodesets, and a nodeset on a missing node is only a warning, so
    # either would leave an operating point that need not be the held state.
    for sign in ("gmin stepping", "source stepping", "Nodeset on non-existent node"):
        if sign.lower() in log.lower():
            raise MeasureError(f"the operating point of {cell} did not start from the held state ({sign})")
    values = printed(log, [f"{kind}_{tag}" for tag, _, _ in tags for kind in ("tran", "op")])
    runs = []
    for tag, held, path in tags:
        runs.append({
            "held": held,
            "moves": describe(path),
            "transient": values[f"tran_{tag}"] / vdd,
            "operating_point": values[f"op_{tag}"] / vdd,
        })
    return runs


def worst(runs, held):
    """Lowest output of the runs held at 1, or highest of those held at 0, over both measures."""
    chosen = [run for run in runs if run["held"] == held]
    if not chosen:
        raise MeasureError(f"no run holds {held}")
    pick = min if held else max
    return pick(pick(run["transient"], run["operating_point"]) for run in chosen)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="*", default=list(CELLS), help="cells to measure")
    args = parser.parse_args()
    try:
        config = sizing.settings(section="hold")
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        unknown = [cell for cell in args.cells if cell not in CELLS]
        if unknown or not args.cells:
            raise MeasureError(f"no hold figures for {', '.join(unknown) or 'an empty list of cells'}")
    except (MeasureError, KeyError, ValueError) as error:
        print(f"hold: cannot start ({error})", file=sys.stderr)
        return 1

    failed = False
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(args.cells)) as pool:
        jobs = {cell: pool.submit(measure, cell, header, [netlist], os.path.join(folder, cell), vdd, config) for cell in args.cells}
        for cell, job in jobs.items():
            try:
                runs = job.result()
            except MeasureError as error:
                print(f"hold: {cell}: {error}", file=sys.stderr)
                failed = True
                continue
            found[cell] = runs
            print(f"{CELLS[cell]}_held_high = {worst(runs, 1):.6g}")
            print(f"{CELLS[cell]}_held_low = {worst(runs, 0):.6g}")
    with open(os.path.join(folder, "hold.json"), "w") as handle:
        json.dump(found, handle, indent=1)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
