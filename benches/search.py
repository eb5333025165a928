#!/usr/bin/env python3
"""Width search of the sizing study, on the schematics and then on drawn and extracted cells."""

import argparse
import hashlib
import concurrent.futures
import json
import multiprocessing
import os
import re
import subprocess
import sys
import threading
import tomllib

import numpy

import sizing

ROOT = sizing.ROOT
SEARCH = os.path.join(ROOT, "study", "search.toml")
LIMITS = os.path.join(ROOT, "signoff", "slate.limits.toml")
OUTPUT = os.path.join(ROOT, "study", "widths.toml")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
FIGURE = {"ratio": "delay_match", "centred": "threshold_centre"}


# Netlists

def with_widths(text, cell, name, widths):
    """The schematic of cell renamed to name, with the given device widths in um."""
    lines = []
    for line in text.splitlines():
        if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\b", line):
            line = re.sub(rf"(?i)^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{name}", line)
        device = line.split()[0] if line.split() else ""
        if device in widths:
            line = re.sub(r"\bw=\S+", f"w={widths[device]:g}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def devices(text):
    return {line.split()[0]: float(re.search(r"\bw=(\S+)", line).group(1)) for line in text.splitlines() if re.match(r"(?i)^x\w+\s.*\bw=", line)}


def kinds(text):
    """n or p for every device, from its model."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"(?i)^(x\w+)\s.*\bsky130_fd_pr__([np])fet_01v8\b", line)
        if match:
            found[match.group(1)] = match.group(2).lower()
    return found


def drive_floor(text, output, inverter, drive=1):
    """The output stage keeps at least inv_1's widths times the drive, so inv_2 drives what two inv_1 drive."""
    floor = {}
    for line in text.splitlines():
        match = re.match(r"(?i)^(x\w+)\s+(\S+)\s+\S+\s+(\S+)\s.*\bsky130_fd_pr__([np])fet_01v8\b", line)
        if match and output in (match.group(2), match.group(3)):
            floor[match.group(1)] = round(inverter[match.group(4).lower()] * drive, 3)
    return floor


def inverter_widths(path=os.path.join(ROOT, "cells", "inv_1.spice")):
    with open(path) as handle:
        text = handle.read()
    found = kinds(text)
    return {found[device]: width for device, width in devices(text).items()}


# Drawable widths

class Fingers:
    """Finger limits of the template, as the generator's fold stage takes them."""

    def __init__(self, path=sizing.TECH):
        try:
            with open(path, "rb") as handle:
                tech = tomllib.load(handle)
            grid = tech["grid"]["step"]
            pad, rules, diff = tech["pad"], tech["rules"], tech["diff"]
            implant = tech["implant"]["boundary"]
        except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
            raise sizing.MeasureError(f"cannot read the finger limits of {path} ({error})")
        self.grid = grid
        self.narrowest = diff["min_width"]
        licon_top = pad["lower_licon"] + pad["row_step"] + rules["licon"]
        self.limit = {
            "n": round(pad["lower_licon"] - rules["pc_to_diff"] - diff["n_bottom"], 3),
            "p": round(diff["p_top"] - max(licon_top + rules["pc_to_pdiff"], implant + rules["implant_enclosure"]), 3),
        }

    def count(self, width, kind):
        """Fingers of a device, or None where the fold leaves one under the narrowest."""
        steps = round(width / self.grid)
        if abs(steps * self.grid - width) > 1e-9 or width < self.narrowest - 1e-9:
            return None
        limit = round(self.limit[kind] / self.grid)
        count = -(-steps // limit)
        return count if (steps // count) * self.grid >= self.narrowest - 1e-9 else None

    def spans(self, kind, most):
        """Drawable widths of up to most fingers, as closed spans."""
        found = []
        for count in range(1, most + 1):
            low, high = count * self.narrowest, count * self.limit[kind]
            if found and low <= found[-1][1] + self.grid:
                found[-1] = (found[-1][0], high)
            else:
                found.append((low, high))
        return [(round(low, 3), round(high, 3)) for low, high in found]

    def snap(self, width, kind, most):
        """The drawable width of up to most fingers nearest to width, on the grid."""
        best = None
        for low, high in self.spans(kind, most):
            value = min(max(width, low), high)
            if best is None or abs(value - width) < abs(best - width):
                best = value
        return round(round(best / self.grid) * self.grid, 3)

    def sweep(self, kind, most, window, points):
        """points widths spread over the window, each moved to its nearest drawable width."""
        return sorted({self.snap(value, kind, most) for value in numpy.linspace(window[0], window[1], points)})


# Scores

def predicted(figures, shift):
    """Schematic figures moved by the shift measured on a drawn version: thresholds add, delays scale."""
    moved = {}
    for label, entry in figures.items():
        entry = dict(entry)
        if "threshold" in entry:
            entry["threshold"] += shift.get(label, {}).get("threshold", 0.0)
        if "delay" in entry:
            entry["delay"] *= shift.get(label, {}).get("delay", 1.0)
        moved[label] = entry
    return moved


def figure(figures, version, vdd):
    """Threshold error in mV or delay mismatch in %, with t_pLH + t_pHL in ps."""
    moves = list(figures.values())
    if version == "centred":
        return sizing.threshold_error(moves, vdd) * 1000, None
    mismatch, plh, phl = sizing.delay_mismatch(moves)
    return mismatch, (plh + phl) * 1e12


def rank(score, aim, fingers=0):
    """Candidates inside the aim rank by fingers, then delay sum (ratio) or error (centred), the others by how far out they are."""
    value, total = score
    excess = max(value - aim, 0.0)
    return (excess, fingers if excess == 0 else 0, value if total is None else total)


def shift_of(drawn, schematic):
    """Per transition: threshold added and delay factor of a drawn version over its schematic."""
    found = {}
    for label, entry in drawn.items():
        base = schematic[label]
        found[label] = {}
        if "threshold" in entry and "threshold" in base:
            found[label]["threshold"] = entry["threshold"] - base["threshold"]
        if "delay" in entry and "delay" in base:
            found[label]["delay"] = entry["delay"] / base["delay"]
    return found


# Runs

def measure_one(gate_name, netlist, name, version, config, folder, driver=None):
    """Figures of one candidate by transition label, in a run of its own, driven and loaded by inv_1."""
    files = [netlist, driver or os.path.join(ROOT, "cells", "inv_1.spice")]
    # a finished run is read back only for the same netlists, version and bench settings
    texts = []
    for path in files:
        with open(path) as handle:
            texts.append(handle.read())
    key = {"netlists": texts, "version": version, "config": config}
    saved = os.path.join(folder, "figures.json")
    if os.path.isfile(saved):
        with open(saved) as handle:
            kept = json.load(handle)
        if kept["key"] == key:
            return kept["figures"]
    text = sizing.subcircuits(files, os.devnull)
    pins = {name: sizing.ports(text, name)}
    both = version == "both"
    gate = sizing.GATES[gate_name]
    found = {}
    for kind in (("thresholds", "delays") if both else ("thresholds" if version == "centred" else "delays",)):
        results = sizing.measure(gate, {"c": name}, pins, sizing.ports(text, "inv_1"), sizing.model_header(config), files,
                                 os.path.join(folder, kind), config["vdd"], config, thresholds=kind == "thresholds",
                                 delays=kind == "delays", name="run")
        for move in results["c"]:
            entry = found.setdefault(move["transition"].label().lower(), {})
            for item in ("threshold", "delay", "energy", "output_rises"):
                if item in move:
                    entry[item] = move[item]
    with open(saved, "w") as handle:
        json.dump({"key": key, "figures": found}, handle)
    return found


def draw(schematic, name, folder, template):
    """Draw and extract one candidate; returns its netlist and its width in sites."""
    generator = os.path.join(ROOT, "gen", "target", "release", "slategen")
    python = os.path.join(ROOT, "build", "venv", "bin", "python")
    done = subprocess.run([generator, "--python", python, "--tech", template, "--out", folder, schematic],
                          capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise sizing.MeasureError(f"slategen failed on {name}: {done.stderr.strip() or done.stdout.strip()}")
    with open(os.path.join(folder, "gen", f"{name}.json")) as handle:
        sites = json.load(handle)["sites"]
    netlist = os.path.join(folder, "study", f"{name}.spice")
    work = os.path.join(folder, "study", name)
    os.makedirs(work, exist_ok=True)
    environment = dict(os.environ, SLATE_CELL=name, SLATE_MAG=os.path.join(folder, "mag"), SLATE_WORK=work, SLATE_SPICE=netlist)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, os.path.join(ROOT, "benches", "extract.tcl")],
                          capture_output=True, text=True, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL)
    if done.returncode != 0 or not os.path.isfile(netlist):
        raise sizing.MeasureError(f"extraction failed on {name}: {done.stdout[-500:]}")
    return netlist, sites


def held_setting(cell, path=sizing.TECH):
    with open(path, "rb") as handle:
        setting = tomllib.load(handle)["held_contacts"].get(cell)
    if setting not in ("refused", "allowed"):
        raise sizing.MeasureError(f"{cell}: tech/slate.toml has no [held_contacts] setting for it")
    return setting


def candidate_template(folder, setting, names):
    """A copy of the template in which every candidate takes the given held-contact setting."""
    path = sizing.TECH
    with open(path) as handle:
        text = handle.read()
    if "[held_contacts]\n" not in text:
        raise sizing.MeasureError(f"{path} has no [held_contacts] table")
    lines = "".join(f'{name} = "{setting}"\n' for name in names)
    copy = os.path.join(folder, "slate.toml")
    with open(copy, "w") as handle:
        handle.write(text.replace("[held_contacts]\n", "[held_contacts]\n" + lines, 1))
    return copy


def draw_either(schematic, name, folder, cell):
    """Draw with the cell's held-contact setting, and with the other one where that draws nothing."""
    first = held_setting(cell)
    failures = []
    for setting in (first, "allowed" if first == "refused" else "refused"):
        out = os.path.join(folder, setting)
        os.makedirs(out, exist_ok=True)
        try:
            netlist, sites = draw(schematic, name, out, candidate_template(out, setting, [name]))
            return netlist, sites, setting, out
        except sizing.MeasureError as error:
            failures.append(f"held contacts {setting}: {error}")
    raise sizing.MeasureError("; ".join(failures))


def row_limit(cell, version, path=LIMITS):
    """The locked limit of a version's study row."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    name = f"study_{cell}_{FIGURE[version]}"
    for row in rows:
        if row["name"] == name:
            return row["max"]
    raise sizing.MeasureError(f"no spec row {name} in {path}")


# Search

class Search:
    """One version of one study unit: a coordinate search by count, then drawn refinements."""

    def __init__(self, unit, plan, version, config, folder, pool, fingers, driver):
        self.unit = unit
        self.plan = plan
        self.version = version
        self.config = config
        self.folder = os.path.abspath(folder)
        self.pool = pool
        self.fingers = fingers
        self.driver = driver
        self.gate = plan["gate"]
        with open(os.path.join(ROOT, plan["schematic"])) as handle:
            self.text = handle.read()
        self.base = sizing.subckt_name(self.text)
        self.kinds = kinds(self.text)
        self.order = list(self.kinds)
        self.floor = drive_floor(self.text, sizing.GATES[self.gate].output, inverter_widths(), sizing.drive(self.gate))
        # a device whose floor needs two fingers has them from the start
        self.least = {device: fingers.count(self.low(device), kind) for device, kind in self.kinds.items()}
        if any(count is None or count > plan["fingers"] for count in self.least.values()):
            raise sizing.MeasureError(f"{unit}: the drive floor {self.floor} is not drawable within {plan['fingers']} fingers")
        self.limit = row_limit(self.gate, version)
        self.guard = plan["guard"][version]
        self.seen = {}
        self.count = 0
        self.trace = []
        self.drawn = []
        self.lock = threading.Lock()

    def name(self, number):
        return f"cand_{self.unit}_{self.version}_{number}"

    def start(self, most):
        """NMOS at the narrowest finger and PMOS at the widest single one, whatever the schematic holds."""
        widths = {device: self.fingers.narrowest if kind == "n" else self.fingers.limit["p"] for device, kind in self.kinds.items()}
        return {device: self.fingers.snap(max(width, self.low(device)), self.kinds[device], self.most(device, most))
                for device, width in widths.items()}

    def most(self, device, most):
        return max(most, self.least[device])

    def low(self, device):
        return max(self.fingers.narrowest, self.floor.get(device, 0.0))

    def schematic(self, widths):
        """Figures of a sizing on the schematic, run once per sizing."""
        key = tuple(widths[device] for device in self.order)
        with self.lock:
            if key in self.seen:
                return self.seen[key]
            self.count += 1
        name = self.name(hashlib.sha1(repr(key).encode()).hexdigest()[:10])
        path = os.path.join(self.folder, "schematic", f"{name}.spice")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(with_widths(self.text, self.base, name, widths))
        folded = sizing.fold_netlists([path], os.path.join(self.folder, "schematic"))[path]
        job = self.pool.submit(measure_one, self.gate, folded, name, self.version, self.config, os.path.join(self.folder, "runs", name))
        figures = job.result()
        with self.lock:
            self.seen[key] = figures
        return figures

    def score(self, figures, shift):
        return figure(predicted(figures, shift), self.version, self.config["vdd"])

    def descend(self, widths, most, shift, aim):
        """Rounds of sweeps, one device at a time, each over points drawable widths."""
        widths = dict(widths)
        windows = {device: (self.low(device), self.fingers.spans(kind, self.most(device, most))[-1][1]) for device, kind in self.kinds.items()}
        points = self.plan["points"]
        best = self.score(self.schematic(widths), shift)
        for round_number in range(self.plan["rounds"]):
            for device in self.order:
                kind = self.kinds[device]
                values = sorted(set(self.fingers.sweep(kind, self.most(device, most), windows[device], points)) | {widths[device]})
                with concurrent.futures.ThreadPoolExecutor(max_workers=len(values)) as threads:
                    figures = list(threads.map(lambda value: self.schematic(dict(widths, **{device: value})), values))
                scores = [self.score(entry, shift) for entry in figures]
                counts = [self.fingers.count(value, kind) for value in values]
                chosen = min(range(len(values)), key=lambda index: (rank(scores[index], aim, counts[index]), values[index]))
                widths[device] = values[chosen]
                best = scores[chosen]
                step = (windows[device][1] - windows[device][0]) / (points - 1)
                windows[device] = (max(self.low(device), values[chosen] - step), values[chosen] + step)
                self.trace.append((round_number + 1, device, values[0], values[-1], values[chosen], best[0]))
        return widths, best

    def trim(self, widths, best, shift, aim):
        """Back to one finger, device by device, wherever that leaves the sizing no further outside the aim."""
        widths = dict(widths)
        for device in self.order:
            kind = self.kinds[device]
            if self.fingers.count(widths[device], kind) == 1 or self.least[device] > 1:
                continue
            trial = dict(widths, **{device: self.fingers.limit[kind]})
            score = self.score(self.schematic(trial), shift)
            if rank(score, aim)[0] <= rank(best, aim)[0]:
                widths, best = trial, score
                self.trace.append(("trim", device, trial[device], trial[device], trial[device], score[0]))
        return widths, best

    def refine(self, number, widths):
        """Draw and extract one sizing and measure both its thresholds and its delays."""
        name = f"drawn_{self.unit}_{self.version}_{number}"
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{name}.spice")
        with open(path, "w") as handle:
            handle.write(with_widths(self.text, self.base, name, widths))
        netlist, sites, held, out = draw_either(path, name, folder, self.plan["held_contacts"])
        folded = os.path.join(out, "fold", f"{name}.spice")
        drawn = self.pool.submit(measure_one, self.gate, netlist, name, "both", self.config, os.path.join(folder, "extracted"), self.driver)
        schematic = self.pool.submit(measure_one, self.gate, folded, name, "both", self.config, os.path.join(folder, "schematic"))
        return drawn.result(), schematic.result(), sites, held

    def run(self):
        most = 1
        shift = {}
        guard = self.guard
        widths = self.start(most)
        for number in range(self.plan["refinements"]):
            aim = self.limit - guard
            widths, best = self.descend(widths, most, shift, aim)
            if best[0] > self.limit and most < self.plan["fingers"] and self.drawn:
                # a drawn single-finger sizing missed and no corrected one meets the row, so devices may fold
                most = self.plan["fingers"]
                widths, best = self.trim(*self.descend(widths, most, shift, aim), shift, aim)
            try:
                drawn, schematic, sites, held = self.refine(number + 1, widths)
            except sizing.MeasureError as error:
                # the next search would return the same sizing, so this version ends here
                self.drawn.append({"widths": dict(widths), "failed": str(error), "predicted": best[0], "aim": aim,
                                   "candidates": self.count, "fingers": most})
                break
            value = figure(drawn, self.version, self.config["vdd"])[0]
            record = {
                "widths": dict(widths), "sites": sites, "held": held, "predicted": best[0], "aim": aim,
                "schematic": figure(schematic, self.version, self.config["vdd"])[0], "extracted": value,
                "candidates": self.count, "fingers": most, "figures": {"extracted": drawn, "schematic": schematic},
            }
            self.drawn.append(record)
            if value <= self.limit:
                break
            if shift:
                # the error of a corrected prediction becomes the guard
                guard = abs(value - best[0])
            shift = shift_of(drawn, schematic)
        return self.result()

    def result(self):
        chosen, meets = choose(self.drawn, self.limit)
        return {"unit": self.unit, "version": self.version, "limit": self.limit, "meets": meets,
                "chosen": chosen, "drawn": self.drawn, "trace": self.trace, "candidates": self.count}


def choose(drawn, limit):
    """The first drawn sizing that meets the row, else the one with the least error, and whether it meets."""
    measured = [record for record in drawn if "failed" not in record]
    if not measured:
        raise sizing.MeasureError("no sizing was drawn and measured")
    meeting = [record for record in measured if record["extracted"] <= limit]
    if meeting:
        return meeting[0], True
    return min(measured, key=lambda record: record["extracted"]), False


# Output

def kept_units(path, searched):
    """The entries of an earlier widths file for the units that this run did not search, by header."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        return {}
    blocks = re.split(r"(?m)^(?=\[)", text)[1:]
    return {block.split("]", 1)[0][1:]: block.rstrip("\n") for block in blocks if block.split(".", 1)[0][1:] not in searched}


def widths_file(results, kept=None):
    """Both sizings of every unit in header order, each with its drawn refinements."""
    blocks = dict(kept or {})
    for result in results:
        chosen = result["chosen"]
        lines = [f"[{result['unit']}.{result['version']}]"]
        lines.append(f"meets = {'true' if result['meets'] else 'false'}")
        lines.append(f"sites = {chosen['sites']}")
        lines.append(f"held = \"{chosen['held']}\"")
        lines.append(f"extracted = {chosen['extracted']:.2f}")
        lines.append(f"candidates = {result['candidates']}")
        for device, width in sorted(chosen["widths"].items()):
            lines.append(f"{device} = {width:.3f}")
        lines.append("# drawn: number, sites, held contacts, most fingers, aim, predicted, schematic, extracted")
        for number, record in enumerate(result["drawn"], 1):
            if "failed" in record:
                lines.append(f"# {number} failed: {record['failed']}")
                continue
            lines.append(f"# {number} {record['sites']} {record['held']} {record['fingers']} {record['aim']:.2f} {record['predicted']:.2f} "
                         f"{record['schematic']:.2f} {record['extracted']:.2f}")
        blocks[f"{result['unit']}.{result['version']}"] = "\n".join(lines)
    header = "# Generated by benches/search.py from study/search.toml: widths in um of both sizings, searched on the fold stage's netlists and confirmed drawn"
    return "\n\n".join([header] + [blocks[key] for key in sorted(blocks)]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Search the widths of both sizings of each study unit.")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "search"), help="work folder")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--write", default=OUTPUT, help="widths file to write")
    parser.add_argument("units", nargs="*", help="units to search (default: every unit of study/search.toml)")
    args = parser.parse_args()

    try:
        with open(SEARCH, "rb") as handle:
            plans = tomllib.load(handle)
        common = plans.pop("search")
        config = dict(sizing.settings(), **sizing.schematic_corner())
        plans.pop("bench")
        fingers = Fingers()
    except (OSError, tomllib.TOMLDecodeError, KeyError, sizing.MeasureError) as error:
        print(f"search: cannot start ({error})", file=sys.stderr)
        return 1
    units = args.units or list(plans)

    # the drawn inv_1 drives and loads the drawn candidates
    folder = os.path.abspath(os.path.join(args.out, "driver"))
    os.makedirs(folder, exist_ok=True)
    try:
        driver, _ = draw(os.path.join(ROOT, "cells", "inv_1.spice"), "inv_1", folder, candidate_template(folder, held_setting("inv_1"), []))
    except sizing.MeasureError as error:
        print(f"search: {error}", file=sys.stderr)
        return 1

    # Workers come from a fork server. A worker forked from this process while a search
    # thread waits on slategen would keep that pipe open, and the thread would wait forever.
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs, mp_context=multiprocessing.get_context("forkserver")) as pool:
        searches = [Search(unit, dict(common, **plans[unit]), version, config, os.path.join(args.out, unit, version), pool, fingers, driver)
                    for unit in units for version in ("ratio", "centred")]
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(searches)) as threads:
            jobs = [(search, threads.submit(search.run)) for search in searches]
            results, failed = [], 0
            for search, job in jobs:
                try:
                    results.append(job.result())
                except sizing.MeasureError as error:
                    print(f"search: {search.unit} {search.version}: {error}", file=sys.stderr)
                    failed += 1

    text = widths_file(results, kept_units(args.write, set(units)))
    with open(args.write, "w") as handle:
        handle.write(text)
    with open(os.path.join(args.out, "search.json"), "w") as handle:
        json.dump(results, handle, indent=1)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
