#!/usr/bin/env python3
"""Width search of the sizing study on the schematics, bounded by a count of sweeps."""

import argparse
import concurrent.futures
import os
import re
import sys
import tomllib

import numpy

import sizing

ROOT = sizing.ROOT
SEARCH = os.path.join(ROOT, "study", "search.toml")
OUTPUT = os.path.join(ROOT, "study", "widths.toml")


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


def snap(width, grid):
    return round(round(width / grid) * grid, 3)


def allowed(width, avoid):
    """A width outside the open span avoid, moved to its nearer end."""
    if not avoid or not avoid[0] < width < avoid[1]:
        return width
    return avoid[0] if width - avoid[0] <= avoid[1] - width else avoid[1]


class Search:
    def __init__(self, cell, version, plan, config, folder):
        self.cell = cell
        self.version = version
        self.plan = plan
        self.config = config
        self.folder = os.path.abspath(folder)
        with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
            self.text = handle.read()
        self.widths = devices(self.text)
        for group in plan["groups"]:
            for device in group["devices"]:
                if device not in self.widths:
                    raise sizing.MeasureError(f"{cell}: no device {device}")
        self.trace = []
        self.runs = 0

    def candidates(self, group, values):
        files = []
        versions = {}
        for number, value in enumerate(values):
            name = f"cand_{self.cell}_{number}"
            widths = dict(self.widths, **{device: value for device in group["devices"]})
            path = os.path.join(self.folder, f"{name}.spice")
            with open(path, "w") as handle:
                handle.write(with_widths(self.text, self.cell, name, widths))
            files.append(path)
            versions[f"c{number}"] = name
        return versions, files

    def evaluate(self, group, values):
        """Scores of the candidate widths, the candidates split over runs of their own."""
        versions, files = self.candidates(group, values)
        self.runs += 1
        labels = list(versions)
        chunks = [labels[start::self.plan["split"]] for start in range(self.plan["split"])]
        with concurrent.futures.ProcessPoolExecutor(max_workers=len(chunks)) as pool:
            jobs = [
                pool.submit(score, self.cell, self.version, {label: versions[label] for label in chunk}, files, self.config,
                            os.path.join(self.folder, f"sweep{self.runs}_{number}"))
                for number, chunk in enumerate(chunks) if chunk
            ]
            found = {}
            for job in jobs:
                found.update(job.result())
        return [found[label] for label in labels]

    def run(self):
        points = self.plan["points"]
        grid = self.plan["grid"]
        spans = {index: (group["min"], group["max"]) for index, group in enumerate(self.plan["groups"])}
        for round_number in range(self.plan["rounds"]):
            for index, group in enumerate(self.plan["groups"]):
                low, high = spans[index]
                values = sorted({allowed(snap(value, grid), self.plan.get("avoid")) for value in numpy.linspace(low, high, points)})
                scores = self.evaluate(group, values)
                if self.version == "centred":
                    best = int(numpy.argmin(scores))
                    chosen = values[best]
                else:
                    chosen = allowed(zero_crossing(values, scores, grid), self.plan.get("avoid"))
                    best = int(numpy.argmin(numpy.abs(numpy.array(scores))))
                for device in group["devices"]:
                    self.widths[device] = chosen
                step = (high - low) / (points - 1)
                spans[index] = (max(group["min"], chosen - step), min(group["max"], chosen + step))
                self.trace.append((round_number + 1, "+".join(group["devices"]), values[0], values[-1], chosen, scores[best]))
        return self.widths


def score(cell, version, versions, files, config, folder):
    netlists = [files[int(label[1:])] for label in versions] + [os.path.join(ROOT, "cells", "inv_1.spice")]
    text = ""
    for path in netlists:
        with open(path) as handle:
            text += handle.read()
    pins = {name: sizing.ports(text, name) for name in versions.values()}
    centred = version == "centred"
    results = sizing.measure(
        sizing.GATES[cell], versions, pins, sizing.ports(text, "inv_1"), sizing.model_header(config), netlists,
        folder, config["vdd"], config, thresholds=centred, delays=not centred, name="sweep",
    )
    scores = {}
    for label in versions:
        if centred:
            scores[label] = sizing.threshold_error(results[label], config["vdd"])
        else:
            _, plh, phl = sizing.delay_mismatch(results[label])
            scores[label] = (plh - phl) / ((plh + phl) / 2)
    return scores


def zero_crossing(values, scores, grid):
    """Width where the signed mismatch changes sign, interpolated; the least |mismatch| if it never does."""
    for index in range(len(values) - 1):
        if scores[index] == 0:
            return values[index]
        if scores[index] * scores[index + 1] < 0:
            fraction = scores[index] / (scores[index] - scores[index + 1])
            return snap(values[index] + fraction * (values[index + 1] - values[index]), grid)
    return values[int(numpy.argmin(numpy.abs(numpy.array(scores))))]


def search_one(cell, version, plan, config, folder):
    os.makedirs(folder, exist_ok=True)
    search = Search(cell, version, plan, config, folder)
    widths = search.run()
    with open(os.path.join(folder, "widths.txt"), "w") as handle:
        handle.write(repr((widths, search.trace)) + "\n")
    return cell, version, widths, search.trace


def main():
    parser = argparse.ArgumentParser(description="Search the widths of both sizings of each cell on its schematic.")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "search"), help="work folder")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--write", default=OUTPUT, help="widths file to write")
    parser.add_argument("cells", nargs="*", help="cells to search (default: every cell of study/search.toml)")
    args = parser.parse_args()

    with open(SEARCH, "rb") as handle:
        plans = tomllib.load(handle)
    plans.pop("bench")
    config = dict(sizing.settings(), **sizing.schematic_corner())
    cells = args.cells or [name for name in plans]
    jobs = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for cell in cells:
            for version in ("ratio", "centred"):
                plan = dict(plans[cell]["search"], groups=plans[cell][version])
                jobs.append(pool.submit(search_one, cell, version, plan, config, os.path.join(args.out, cell, version)))
        found = [job.result() for job in jobs]

    lines = ["# Generated by benches/search.py from study/search.toml: widths in um of both sizings, found on the schematics", ""]
    for cell, version, widths, trace in sorted(found):
        lines.append(f"[{cell}.{version}]")
        for device, width in sorted(widths.items()):
            lines.append(f"{device} = {width:.3f}")
        lines.append(f"# sweeps: round, devices, from, to, chosen, score")
        for round_number, names, low, high, chosen, score in trace:
            lines.append(f"# {round_number} {names} {low:.3f} {high:.3f} {chosen:.3f} {score:.5f}")
        lines.append("")
    with open(args.write, "w") as handle:
        handle.write("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
