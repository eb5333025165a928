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
CELLS = {"th22_1": "th22", "th23w2_1": "th23w2", "th33_1": "th33"}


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


def longest(runs):
    """The runs that are no prefix of another, each of which also passes through its prefixes."""
    return [path for path in runs
            if not any(len(other) > len(path) and other[:len(path)] == path for other in runs)]


def cover(cell, held, plan):
    """The states that the instances of plan pass through, which must be exactly the end states of the runs."""
    runs = sequences(GATES[cell], held)
    visited = set()
    for path in plan:
        if not isinstance(path, (list, tuple)) or not path:
            raise MeasureError(f"{cell} held at {held}: {path!r} is not a run of moves")
        for move in path:
            if not isinstance(move, tuple) or not move or any(name not in GATES[cell].inputs for name in move):
                raise MeasureError(f"{cell} held at {held}: {move!r} is not a move of its inputs")
        for count in range(1, len(path) + 1):
            visited.add(tuple(path[:count]))

    extra = sorted(visited - {tuple(path) for path in runs})
    if extra:
        raise MeasureError(f"{cell} held at {held}: {describe(extra[0])} is not one of its runs")
    missing = [describe(path) for path in runs if tuple(path) not in visited]
    if missing:
        raise MeasureError(f"{cell} held at {held}: no instance passes through {'; '.join(missing)}")
    return visited


def describe(path):
    return ", then ".join(" and ".join(names) for names in path)


def spans(path, most, config):
    """(start, end) in ns of each state on path, most being the moves of the deck's longest run.

    Each state is held as long as when every run had an instance of its own and the deck
    stopped one hold after the last move of the longest, so its window keeps that length.
    """
    settle, hold = config["settle_ns"], config["hold_ns"]
    found = []
    start = settle
    for count in range(1, len(path) + 1):
        end = start + (most + 2 - count) * hold
        found.append((start, end))
        start = end
    return found


def levels(gate, held, path, windows, config):
    """(time in ns, level) points of each input, and its level in each state."""
    edge = config["edge_ns"]
    points = {name: [(0.0, held)] for name in gate.inputs}
    values = {name: held for name in gate.inputs}
    states = []
    for names, (start, _) in zip(path, windows):
        for name in names:
            points[name] += [(start, held), (start + edge, 1 - held)]
            values[name] = 1 - held
        states.append(dict(values))
    return points, states


def deck(cell, pins, driver, vdd, config):
    """Lines of one deck: an instance per longest run, driven through inv_1, then an operating point per state."""
    gate = GATES[cell]
    runs = []
    for held in (1, 0):
        plan = longest(sequences(gate, held))
        cover(cell, held, plan)
        runs += [(held, path) for path in plan]
    if not any(held for held, _ in runs) or all(held for held, _ in runs):
        raise MeasureError(f"{cell} has no run that holds both levels")
    most = max(len(path) for _, path in runs)
    lines = [f"vdd vpwr 0 {vdd}"]
    nodesets = []
    measures = []
    tags = []
    states = {}
    for index, (held, path) in enumerate(runs):
        tag = f"{'h' if held else 'l'}{index}"
        windows = spans(path, most, config)
        tags.append((tag, held, path, windows))
        points, states[tag] = levels(gate, held, path, windows, config)
        nodes = {gate.output: f"z_{tag}"}
        for pin in gate.inputs:
            # the driver inverts, so its own input carries the complement
            nodes[pin] = f"in_{tag}_{pin}"
            wave = sizing.pwl([(time, (1 - level) * vdd) for time, level in points[pin]])
            lines.append(f"v_{tag}_{pin} drv_{tag}_{pin} 0 dc {(1 - states[tag][0][pin]) * vdd:g} {wave}")
            lines.append(sizing.instance(f"xdrv_{tag}_{pin}", "inv_1", driver, {"A": f"drv_{tag}_{pin}", "Y": nodes[pin]}))
        lines.append(sizing.instance(f"x_{tag}", cell, pins, nodes))
        nodesets.append(f".nodeset v(z_{tag})={held * vdd:g} v(x_{tag}.zn)={(1 - held) * vdd:g}")
        for number, (start, end) in enumerate(windows, 1):
            measures.append(f"meas tran tran_{tag}_{number} {'min' if held else 'max'} v(z_{tag}) from={start:g}n to={end:g}n")
    stop = max(entry[3][-1][1] for entry in tags)
    control = [".control", f"tran {config['step_ns']}n {stop:g}n 0 {config['max_step_ns']}n"] + measures

    # The operating points start from the held state and keep it only where the cell
    # drives it, so a node that only its charge holds settles where leakage puts it.
    # Every op applies the nodesets afresh, so one op serves the n-th state of every instance.
    for number in range(1, most + 1):
        present = [(tag, path) for tag, _, path, _ in tags if len(path) >= number]
        if number > 1:
            for tag, path in present:
                for pin in path[number - 1]:
                    control.append(f"alter v_{tag}_{pin} dc = {(1 - states[tag][number - 1][pin]) * vdd:g}")
        control.append("op")
        for tag, _ in present:
            control += [f"let op_{tag}_{number} = v(z_{tag})", f'echo "op_{tag}_{number} = $&op_{tag}_{number}"']
    control += [".endc"]
    return lines + nodesets + control, tags


def measure(cell, header, netlists, folder, vdd, config):
    """The excursion of every state of every instance in its own window and at its operating point, as shares of VDD."""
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
    names = [f"{kind}_{tag}_{number}" for tag, _, _, windows in tags for number in range(1, len(windows) + 1)
             for kind in ("tran", "op")]
    values = printed(log, names)
    states = []
    for tag, held, path, windows in tags:
        for number, window in enumerate(windows, 1):
            states.append({
                "held": held,
                "moves": describe(path[:number]),
                "run": describe(path),
                "window_ns": list(window),
                "transient": values[f"tran_{tag}_{number}"] / vdd,
                "operating_point": values[f"op_{tag}_{number}"] / vdd,
            })
    return states


def worst(runs, held):
    """Lowest output of the states held at 1, or highest of those held at 0, over both measures."""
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
