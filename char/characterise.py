#!/usr/bin/env python3
"""Delay, slew, energy, pin capacitance and leakage of each cell at each corner, in one ngspice process per cell and corner."""

import argparse
import concurrent.futures
import json
import os
import re
import sys
import tomllib

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from char import gates, ngspice  # noqa: E402
from char.ngspice import MeasureError, read_columns, run_deck  # noqa: E402

TECH = os.path.join(ROOT, "tech", "slate.toml")
LIMITS = os.path.join(ROOT, "signoff", "slate.limits.toml")
POWER = ("VPWR", "VPB")
GROUND = ("VGND", "VNB")
# a straight ramp crosses 20 % to 80 % in 60 % of its length
RAMP_PER_SLEW = 1 / 0.6


def read_toml(path, section=None):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        return data[section] if section else data
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise MeasureError(f"cannot read {section or 'the corners'} of {os.path.relpath(path, ROOT)} ({error})")


def settings(path=TECH):
    config = read_toml(path, "char")
    if len(config["slews_ns"]) < 2 or sorted(config["slews_ns"]) != config["slews_ns"]:
        raise MeasureError("slews_ns must rise")
    return config


def corners(path=LIMITS):
    found = {}
    for corner in read_toml(path).get("corner", []):
        vdd, temp = float(corner["vdd"]), float(corner["temp"])
        millivolts = round(vdd * 1000)
        corner = dict(corner, vdd=vdd, temp=temp)
        corner["library"] = f"slate__{corner['name']}_{round(temp):03d}C_{millivolts // 1000}v{millivolts % 1000 // 10:02d}"
        found[corner["name"]] = corner
    if not found:
        raise MeasureError(f"{os.path.relpath(path, ROOT)} names no corner")
    return found


def grid(cell, config):
    """(slews in s, loads in F) of a cell's tables."""
    slews = [value * 1e-9 for value in config["slews_ns"]]
    low, high = config["load_min_pf"], config["load_max_pf"] * gates.drive(cell)
    count = len(slews)
    loads = [float(f"{low * (high / low) ** (k / (count - 1)):.5g}") * 1e-12 for k in range(count)]
    return slews, loads


def model_header(corner):
    models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    return f".lib {models} {corner['process']}\n.temp {corner['temp']:g}\n"


def subckt_ports(path, cell):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise MeasureError(f"no extracted netlist {os.path.relpath(path, ROOT)}: run `signoff extract` first")
    try:
        return ngspice.ports(text, cell)
    except MeasureError:
        raise MeasureError(f"{os.path.relpath(path, ROOT)} holds no .subckt {cell}")


# Trials

def pwl(points):
    return "[ " + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + " ]"


def steps(path, vdd, config):
    """PWL points of each input along a path: the first vector from the start, each later one a settling time after the last."""
    side_at, edge, settle = (config[key] * 1e-9 for key in ("side_at_ns", "edge_ns", "settle_ns"))
    points = {pin: [(0, level * vdd)] for pin, level in path[0].items()}
    for at, (before, after) in enumerate(zip(path, path[1:])):
        moved = side_at + at * settle
        for pin in after:
            if after[pin] != before[pin]:
                points[pin] += [(moved, before[pin] * vdd), (moved + edge, after[pin] * vdd)]
    ready = side_at + max(0, len(path) - 2) * settle + (edge + settle if len(path) > 1 else 0)
    return points, ready


class Trial:
    """One transient run: the shortest input run to the start state, then one input edge."""

    def __init__(self, gate, move, slew, load, vdd, config, quiet=False):
        self.move, self.slew, self.load, self.quiet = move, slew, load, quiet
        self.rises = move.rising != gate.inverting
        self.level = gate.next({**move.side, move.pin: int(move.rising)}, move.state)
        self.step = config["step_ps"] * 1e-12
        ramp = slew * RAMP_PER_SLEW
        begin = 0 if move.rising else 1
        path = gates.path_to(gate, {**move.side, move.pin: begin}, move.state)
        self.sources, ready = steps(path, vdd, config)
        self.event = ready + ramp / 2
        self.start = ready - config["edge_ns"] * 1e-9
        self.end = self.event + ramp / 2 + config["tail_ns"] * 1e-9 + config["tail_ns_per_pf"] * 1e-9 * load * 1e12
        self.sources[move.pin] += [(ready, begin * vdd), (ready + ramp, (1 - begin) * vdd)]


class Hold:
    """A leakage run: the shortest input run to the state, then a long hold."""

    def __init__(self, gate, values, level, vdd, config):
        self.values, self.level = values, level
        self.sources, _ = steps(gates.path_to(gate, values, level), vdd, config)


def arc_trials(gate, slews, loads, vdd, config):
    trials = []
    for move in gates.transitions(gate):
        for slew in slews:
            for load in loads:
                trials.append(Trial(gate, move, slew, load, vdd, config))
    return trials


def quiet_trials(gate, slews, load, vdd, config):
    """Input edges that leave the output where it is, at every slew and the lightest load."""
    return [Trial(gate, move, slew, load, vdd, config, quiet=True) for move in gates.quiet_transitions(gate) for slew in slews]


def deck(cell, gate, ports, trials, holds, vdd, config):
    """Circuit lines and a control block that alters the sources and load before each run."""
    nodes = [port.lower() for port in ports]
    lines = [f"xdut {' '.join(nodes)} {cell}"]
    for port in ports:
        if port in POWER + GROUND:
            lines.append(f"v{port.lower()} {port.lower()} 0 {vdd if port in POWER else 0}")
    for pin in gate.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    output = gate.output.lower()
    lines.append(f"cload {output} 0 1f")
    lines.append(".option klu method=gear reltol=1e-3 chgtol=1e-16")
    supplies = [f"i(v{port.lower()})" for port in ports if port in POWER]
    control = [".control", "set wr_singlescale"]
    for index, trial in enumerate(trials):
        control += [f"alter @v{pin.lower()}[pwl] = {pwl(points)}" for pin, points in trial.sources.items()]
        pin = trial.move.pin.lower()
        control += [
            f"alter cload = {trial.load:.6g}",
            f"tran {trial.step:.6g} {trial.end:.6g} {trial.start:.6g} {trial.step:.6g}",
            f"wrdata arc{index}.txt v({pin}) v({output}) {' '.join(supplies)} i(v{pin})",
            "destroy all",
        ]
    hold, hold_step = config["leak_hold_us"] * 1e-6, config["leak_step_us"] * 1e-6
    sources = [f"v{port.lower()}" for port in ports if port in POWER] + [f"v{pin.lower()}" for pin in gate.inputs]
    for index, state in enumerate(holds):
        control += [f"alter @v{pin.lower()}[pwl] = {pwl(points)}" for pin, points in state.sources.items()]
        control += ["alter cload = 1e-15", f"tran {hold_step / 1000:.6g} {hold:.6g} 0 {hold_step:.6g}", "let last = length(time) - 1"]
        control += [f"let hold{index}_{source} = i({source})[last]" for source in sources]
        control += [f"let hold{index}_out = v({output})[last]"]
        control += [f"print hold{index}_{name}" for name in sources + ["out"]]
        control += ["destroy all"]
    return lines + control + ["quit", ".endc"]


# Measures

def crossings(time, volts, level, rising):
    over = (volts - level) if rising else (level - volts)
    at = numpy.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])


def charge(time, amperes, standing):
    """What a source delivered, less its standing current."""
    flowing = -(amperes - standing)
    return float(numpy.sum((flowing[1:] + flowing[:-1]) / 2 * numpy.diff(time)))


def measure_arc(columns, trial, vdd, supplies, config, standing):
    """Delay, output slew, supply energy and input charge of one trial; standing holds each supply's leakage current in the end state."""
    time, vin, vout = columns[0], columns[1], columns[2]
    currents = columns[3:3 + supplies]
    source = columns[3 + supplies]
    what = trial.move.describe()
    edge = crossings(time, vin, vdd / 2, trial.move.rising)
    if len(edge) != 1:
        raise MeasureError(f"{what}: the input crosses {vdd / 2:g} V {len(edge)} times")
    marks = [crossings(time, vout, share * vdd, trial.rises) for share in (0.2, 0.5, 0.8)]
    if any(len(found) == 0 for found in marks):
        raise MeasureError(f"{what}: the output never crosses 20 %, 50 % and 80 % of VDD (slew {trial.slew * 1e12:g} ps, load {trial.load * 1e15:g} fF)")
    final = vdd if trial.rises else 0.0
    if abs(vout[-1] - final) > config["settled_share"] * vdd:
        raise MeasureError(f"{what}: the output ends at {vout[-1]:.3f} V, short of its rail (slew {trial.slew * 1e12:g} ps, load {trial.load * 1e15:g} fF)")
    lower, middle, upper = (found[-1] for found in marks)
    return {
        "delay": float(middle - edge[0]),
        "slew": float(abs(upper - lower)),
        "energy": vdd * sum(charge(time, amperes, current) for amperes, current in zip(currents, standing, strict=True)),
        "input_charge": charge(time, source, source[-1]),
    }


def measure_quiet(columns, trial, vdd, supplies, config, standing):
    """Supply energy of an input edge that must leave the output where it is."""
    time, vin, vout = columns[0], columns[1], columns[2]
    currents = columns[3:3 + supplies]
    what = trial.move.describe()
    edge = crossings(time, vin, vdd / 2, trial.move.rising)
    if len(edge) != 1:
        raise MeasureError(f"{what}: the input crosses {vdd / 2:g} V {len(edge)} times")
    level = trial.level * vdd
    if numpy.max(numpy.abs(vout - level)) >= vdd / 2:
        raise MeasureError(f"{what}: the output leaves {level:g} V by half the swing or more (slew {trial.slew * 1e12:g} ps)")
    if abs(vout[-1] - level) > config["settled_share"] * vdd:
        raise MeasureError(f"{what}: the output ends at {vout[-1]:.3f} V, off its rail (slew {trial.slew * 1e12:g} ps)")
    return {"energy": vdd * sum(charge(time, amperes, current) for amperes, current in zip(currents, standing, strict=True))}


def read_values(log, names):
    """The last value printed under each name; a name that is missing or not a number is an error."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"ngspice printed {line.strip()}")
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"ngspice printed no {missing[0]}")
    return found


def slowest(results):
    """Of one grid point's side states, the one with the longest delay."""
    if not results:
        raise MeasureError("no side state to pick from")
    return max(results, key=lambda result: result["delay"])


# Cell

def characterise(cell, corner, config, netlists, folder):
    """A cell's tables and figures at one corner, from one ngspice process."""
    path = os.path.join(netlists, f"{cell}.spice")
    ports = subckt_ports(path, cell)
    gate = gates.GATES.get(cell)
    vdd = corner["vdd"]
    figures = {"cell": cell, "corner": corner["name"], "vdd": vdd, "ports": ports}
    work = os.path.join(folder, corner["name"], cell)
    os.makedirs(work, exist_ok=True)
    for name in os.listdir(work):
        if name.startswith("arc") and name.endswith(".txt"):
            os.remove(os.path.join(work, name))

    # a tie cell has its leakage alone, a tap cell nothing
    if gate is None:
        if all(port in POWER + GROUND for port in ports):
            return figures
        log = run_deck(work, cell, model_header(corner), [os.path.abspath(path)], tie_deck(cell, ports, vdd), title="characterisation")
        figures["leakage"] = [{"when": "", "power": tie_leakage(log, ports, vdd)}]
        return figures

    slews, loads = grid(cell, config)
    figures.update(slews=slews, loads=loads)
    trials = arc_trials(gate, slews, loads, vdd, config) + quiet_trials(gate, slews, loads[0], vdd, config)
    holds = [Hold(gate, values, level, vdd, config) for values, level in gates.leakage_states(gate)]
    body = deck(cell, gate, ports, trials, holds, vdd, config)
    log = run_deck(work, cell, model_header(corner), [os.path.abspath(path)], body, title="characterisation")
    supplies = sum(port in POWER for port in ports)
    figures["leakage"] = leakage(gate, holds, log, ports, vdd)
    standing = {state["when"]: state["currents"] for state in figures["leakage"]}
    measured = []
    for index, trial in enumerate(trials):
        data = os.path.join(work, f"arc{index}.txt")
        after = {**trial.move.side, trial.move.pin: int(trial.move.rising)}
        end = gates.leakage_when(gate, {name: after[name] for name in gate.inputs}, trial.level)
        if end not in standing:
            raise MeasureError(f"{trial.move.describe()}: no leakage run of the end state {end}")
        measure = measure_quiet if trial.quiet else measure_arc
        result = measure(read_columns(data, 3 + supplies), trial, vdd, supplies, config, standing[end])
        os.remove(data)
        result.update(pin=trial.move.pin, rising=trial.move.rising, rises=trial.rises, quiet=trial.quiet, level=trial.level,
                      side=trial.move.side, slew_in=trial.slew, load=trial.load)
        measured.append(result)
    switching = [result for result in measured if not result["quiet"]]
    figures["arcs"] = tables(gate, switching, figures["slews"], figures["loads"], vdd)
    figures["capacitance"] = pin_capacitance(gate, switching, figures["slews"][0], figures["loads"][0], vdd)
    figures["input_energy"] = input_energy(gate, [result for result in measured if result["quiet"]], figures["slews"])
    return figures


def tables(gate, measured, slews, loads, vdd):
    """Per arc: delay, slew and internal energy tables, each entry from the slowest side state."""
    found = []
    for pin, rises, sides in gates.arcs(gate):
        delay, slew, energy = (numpy.zeros((len(slews), len(loads))) for _ in range(3))
        picked = []
        for row, slew_in in enumerate(slews):
            for column, load in enumerate(loads):
                results = [result for result in measured if result["pin"] == pin and result["rises"] == rises
                           and result["slew_in"] == slew_in and result["load"] == load]
                if len(results) != len(sides):
                    raise MeasureError(f"{pin}: {len(results)} of {len(sides)} side states were measured")
                worst = slowest(results)
                delay[row, column], slew[row, column] = worst["delay"], worst["slew"]
                # the supply charges the load by C VDD^2 on a rising output
                energy[row, column] = worst["energy"] - (load * vdd * vdd if rises else 0.0)
                picked.append(gates.minterm(worst["side"]))
        found.append({
            "pin": pin, "rises": rises, "when": gates.when(sides) if gate.holds() else "",
            "delay": delay.tolist(), "slew": slew.tolist(), "energy": energy.tolist(),
            "slowest": sorted(set(picked)),
        })
    return found


def input_energy(gate, measured, slews):
    """Per input, one entry for each side state and output level that leave the output where it is: the energy of each edge at each slew."""
    found = {}
    for result in measured:
        side = dict(result["side"])
        state = gates.minterm(side) if side else ""
        if gate.holds():
            state = "&".join(filter(None, (state, gates.literal(gate.output, result["level"]))))
        entry = found.setdefault(result["pin"], {}).setdefault(state, {"rise": [None] * len(slews), "fall": [None] * len(slews)})
        entry["rise" if result["rising"] else "fall"][slews.index(result["slew_in"])] = result["energy"]
    for pin, states in found.items():
        for state, edges in states.items():
            if any(value is None for values in edges.values() for value in values):
                raise MeasureError(f"{pin}: the quiet edges when {state} were not measured at every slew")
    return {pin: [{"when": state, **edges} for state, edges in states.items()] for pin, states in found.items()}


def pin_capacitance(gate, measured, slew, load, vdd):
    """Charge over swing, the mean over every measured edge of the pin at the quickest slew and lightest load."""
    found = {}
    for pin in gate.inputs:
        edges = {True: [], False: []}
        for result in measured:
            if result["pin"] == pin and result["slew_in"] == slew and result["load"] == load:
                rising = result["rises"] != gate.inverting
                edges[rising].append(abs(result["input_charge"]) / vdd)
        if not edges[True] or not edges[False]:
            raise MeasureError(f"{pin}: no rising and falling edge to take its capacitance from")
        rise, fall = (float(numpy.mean(values)) for values in (edges[True], edges[False]))
        found[pin] = {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}
    return found


def leakage(gate, holds, log, ports, vdd):
    """Standing power of each state from every source: supplies and inputs at VDD."""
    supplies = [f"v{port.lower()}" for port in ports if port in POWER]
    inputs = [f"v{pin.lower()}" for pin in gate.inputs]
    names = [f"hold{index}_{name}" for index in range(len(holds)) for name in supplies + inputs + ["out"]]
    values = read_values(log, names)
    found = []
    for index, state in enumerate(holds):
        level = values[f"hold{index}_out"]
        if abs(level - state.level * vdd) > 0.1 * vdd:
            raise MeasureError(f"leakage state {gates.leakage_when(gate, state.values, state.level)} lost its output ({level:.3f} V)")
        currents = [values[f"hold{index}_{name}"] for name in supplies]
        power = -vdd * sum(currents)
        power -= vdd * sum(values[f"hold{index}_v{pin.lower()}"] for pin, value in state.values.items() if value)
        found.append({"when": gates.leakage_when(gate, state.values, state.level), "power": power, "currents": currents})
    return found


def tie_deck(cell, ports, vdd):
    """A cell with no inputs: its operating point alone."""
    nodes = [port.lower() for port in ports]
    lines = [f"xdut {' '.join(nodes)} {cell}"]
    lines += [f"v{port.lower()} {port.lower()} 0 {vdd if port in POWER else 0}" for port in ports if port in POWER + GROUND]
    sources = [f"v{port.lower()}" for port in ports if port in POWER]
    control = [".control", "op"]
    control += [f"let tie_{source} = i({source})" for source in sources]
    control += [f"print tie_{source}" for source in sources]
    return lines + control + ["quit", ".endc"]


def tie_leakage(log, ports, vdd):
    names = [f"tie_v{port.lower()}" for port in ports if port in POWER]
    return -vdd * sum(read_values(log, names).values())


def step_check(cell, corner, config, netlists, folder):
    """The quickest arc of a cell at the fixed step and at a tenth of it: [(step, delay, slew)]."""
    path = os.path.join(netlists, f"{cell}.spice")
    ports = subckt_ports(path, cell)
    gate = gates.GATES[cell]
    slews, loads = grid(cell, config)
    trials = []
    for share in (1, 0.1):
        trial = Trial(gate, gates.transitions(gate)[0], slews[0], loads[0], corner["vdd"], config)
        trial.step *= share
        trials.append(trial)
    work = os.path.join(folder, corner["name"], f"{cell}_step")
    body = deck(cell, gate, ports, trials, [], corner["vdd"], config)
    run_deck(work, cell, model_header(corner), [os.path.abspath(path)], body, title="characterisation step check")
    supplies = sum(port in POWER for port in ports)
    found = []
    for index, trial in enumerate(trials):
        columns = read_columns(os.path.join(work, f"arc{index}.txt"), 3 + supplies)
        result = measure_arc(columns, trial, corner["vdd"], supplies, config, [0.0] * supplies)
        found.append((trial.step, result["delay"], result["slew"]))
    return found


# Run

def cores():
    return max(1, len(os.sched_getaffinity(0)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="default: every corner of the limits file")
    parser.add_argument("--netlists", default=os.path.join(ROOT, "build", "extracted"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "char"))
    parser.add_argument("--step-check", action="store_true", help="the quickest arc of each cell at the step and a tenth of it")
    args = parser.parse_args()

    config = settings()
    known = corners()
    chosen = args.corner or list(known)
    if unknown := [name for name in chosen if name not in known]:
        raise SystemExit(f"char: no corner {unknown[0]} in {os.path.relpath(LIMITS, ROOT)}")
    if args.step_check:
        for name in chosen:
            for cell in args.cells:
                try:
                    found = step_check(cell, known[name], config, args.netlists, args.out)
                except MeasureError as error:
                    raise SystemExit(f"char: {cell} at {name}: {error}")
                for step, delay, slew in found:
                    print(f"{cell} {name} step {step * 1e12:g} ps: delay {delay * 1e12:.3f} ps, slew {slew * 1e12:.3f} ps")
        return
    jobs = [(cell, known[name]) for name in chosen for cell in args.cells]
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(cores(), len(jobs))) as pool:
        futures = {pool.submit(characterise, cell, corner, config, args.netlists, args.out): (cell, corner) for cell, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            cell, corner = futures[future]
            try:
                figures = future.result()
            except MeasureError as error:
                print(f"char: {cell} at {corner['name']}: {error}", file=sys.stderr)
                failed = True
                continue
            path = os.path.join(args.out, corner["name"], f"{cell}.json")
            with open(path, "w") as handle:
                json.dump(figures, handle, indent=1)
            print(f"char: {cell} at {corner['name']}: {len(figures.get('arcs', []))} arcs")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
