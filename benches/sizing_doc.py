#!/usr/bin/env python3
"""Tables of doc/sizing.rst from the sizing bench on the fold stage's netlists and after extraction, and from the width search."""

import argparse
import json
import os
import subprocess
import sys

import klayout.db as db

import search
import sizing

ROOT = sizing.ROOT
BOUNDARY = (235, 4)


def widths(path):
    with open(path) as handle:
        return search.devices(handle.read())


def area(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cells()[0]
    box = db.Region(top.begin_shapes_rec(layout.find_layer(*BOUNDARY))).bbox()
    return box.width() * box.height() * 1e-6


def single_contacts(gds):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "checks", "contacts.py"), "--list", gds], capture_output=True, text=True)
    if done.returncode != 0:
        raise sizing.MeasureError(f"contact count failed on {gds}: {done.stderr.strip()}")
    rows = [line.split("\t") for line in done.stdout.splitlines()]
    return sum(1 for row in rows if row[1] in ("ndiff", "pdiff") and row[7] == "1")


def sites(name):
    with open(os.path.join(ROOT, "build", "gen", f"{name}.json")) as handle:
        return json.load(handle)["sites"]


def summarise(figures, vdd):
    """Figures of one version from its transitions, in mV, %, ps and fJ."""
    moves = list(figures.values())
    mismatch, plh, phl = sizing.delay_mismatch(moves)
    return {
        "threshold_error_mv": sizing.threshold_error(moves, vdd) * 1000, "delay_mismatch_pct": mismatch,
        "tplh_ps": plh * 1e12, "tphl_ps": phl * 1e12,
        "energy_fj": sum(move["energy"] for move in moves) / len(moves) * 1e15,
    }


LABELS = {"schematic": "fold netlist", "extracted": "extracted"}

NAMES = [
    ("threshold_error_mv", "threshold error (mV)", "{:.1f}"), ("delay_mismatch_pct", "delay mismatch (%)", "{:.1f}"),
    ("tplh_ps", "mean t_pLH (ps)", "{:.1f}"), ("tphl_ps", "mean t_pHL (ps)", "{:.1f}"),
    ("sum", "t_pLH + t_pHL (ps)", "{:.1f}"), ("energy_fj", "energy per transition (fJ)", "{:.2f}"),
]


def figure_rows(columns, runs):
    """Rows of the figures of each (version, run) column, with the extracted delay over the schematic one."""
    rows = []
    for name, label, form in NAMES:
        row = [label]
        for version, key in columns:
            figures = runs[key][version]
            value = figures["tplh_ps"] + figures["tphl_ps"] if name == "sum" else figures[name]
            row.append(form.format(value))
        rows.append(row)
    row = ["extracted over fold netlist t_pLH + t_pHL"]
    for version, key in columns:
        if key == "extracted":
            drawn, schematic = runs["extracted"][version], runs["schematic"][version]
            row.append(f"{(drawn['tplh_ps'] + drawn['tphl_ps']) / (schematic['tplh_ps'] + schematic['tphl_ps']):.2f}")
        else:
            row.append("")
    return rows + [row]


def searched(path, shipped):
    """Sections of the search run: the drawn refinements of every unit and the forms that do not ship."""
    with open(path) as handle:
        results = json.load(handle)
    folder = os.path.dirname(os.path.abspath(path))
    vdd = sizing.schematic_corner()["vdd"]
    lines = heading("Search records", "-")
    rows, failures = [], []
    for result in results:
        for number, record in enumerate(result["drawn"], 1):
            name = f"{result['unit']} {result['version']}"
            if "failed" in record:
                failures.append(f"* {name}, drawing {number}: {record['failed'].split(': ', 2)[-1]}")
                measured = ["not drawn", f"{record['aim']:.2f}", f"{record['predicted']:.2f}", "", ""]
            else:
                measured = [str(record["sites"]), f"{record['aim']:.2f}", f"{record['predicted']:.2f}",
                            f"{record['schematic']:.2f}", f"{record['extracted']:.2f}"]
            rows.append([name, str(number), record.get("held", ""), str(record["fingers"])] + measured + [str(record["candidates"])])
    lines += table(["unit and version", "drawn", "held contacts", "most fingers", "sites", "aim", "predicted", "fold netlist", "extracted",
                    "candidates so far"], rows)
    if failures:
        lines += ["The generator refused these sizings:", ""] + failures + [""]

    for unit in sorted({result["unit"] for result in results} - set(shipped)):
        lines += heading(f"{unit} (not shipped)", "-")
        found = {result["version"]: result for result in results if result["unit"] == unit}
        chosen = {version: result["chosen"] for version, result in found.items()}
        order = ["ratio", "centred"]
        devices = sorted(chosen["ratio"]["widths"])
        lines += table(["device", "ratio (um)", "centred (um)"], [[device] + [f"{chosen[version]['widths'][device]:g}" for version in order] for device in devices])
        runs = {key: {version: summarise(chosen[version]["figures"][key], vdd) for version in order} for key in ("schematic", "extracted")}
        columns = [(version, key) for version in order for key in ("schematic", "extracted")]
        layout = {}
        for version in order:
            number = found[version]["drawn"].index(chosen[version]) + 1
            name = f"drawn_{unit}_{version}_{number}"
            gds = os.path.join(folder, unit, version, name, chosen[version]["held"], "gds", f"{name}.gds")
            layout[version] = (str(chosen[version]["sites"]), str(single_contacts(gds)))
        rows = [
            ["sites"] + [layout[version][0] if key == "extracted" else "" for version, key in columns],
            ["diffusion nodes on one licon"] + [layout[version][1] if key == "extracted" else "" for version, key in columns],
        ]
        lines += table(["figure"] + [f"{version}, {LABELS[key]}" for version, key in columns], rows + figure_rows(columns, runs))
    return lines


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def main():
    parser = argparse.ArgumentParser(description="Write the figure tables of doc/sizing.rst.")
    parser.add_argument("--schematic", required=True, help="sizing.json of the bench on the schematics")
    parser.add_argument("--extracted", required=True, help="sizing.json of the bench in the sign-off run")
    parser.add_argument("--search", required=True, help="search.json of the width search")
    parser.add_argument("--runs", required=True, help="words that name the runs")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "sizing_figures.rst"))
    args = parser.parse_args()

    runs = {}
    for key in ("schematic", "extracted"):
        with open(getattr(args, key)) as handle:
            runs[key] = json.load(handle)
    shipped = sizing.choices()

    lines = [f".. Generated by benches/sizing_doc.py from {args.runs}", ""]
    for cell, ships in shipped.items():
        versions = sizing.version_cells(cell, ships)
        paths = {version: os.path.join(ROOT, "cells" if name == cell else "study", f"{name}.spice") for version, name in versions.items()}
        order = ["ratio", "centred"]
        lines += heading(cell, "-")

        # the two versions may be of different forms, each with devices of its own
        found = {version: widths(paths[version]) for version in order}
        devices = list(dict.fromkeys(list(found["ratio"]) + list(found["centred"])))
        rows = [[device] + [f"{found[version][device]:g}" if device in found[version] else "" for version in order] for device in devices]
        lines += table(["device", "ratio (um)", "centred (um)"], rows)

        layout = {}
        for version in order:
            gds = os.path.join(ROOT, "build", "gds", f"{versions[version]}.gds")
            layout[version] = (str(sites(versions[version])), f"{area(gds):.2f}", str(single_contacts(gds)))
        columns = [(version, key) for version in order for key in ("schematic", "extracted")]
        rows = [
            [label] + [layout[version][index] if key == "extracted" else "" for version, key in columns]
            for index, label in enumerate(["sites", "area (um2)", "diffusion nodes on one licon"])
        ]
        rows += figure_rows(columns, {key: runs[key][cell] for key in runs})
        header = ["figure"] + [f"{version}{' (ships)' if version == ships else ''}, {LABELS[key]}" for version, key in columns]
        lines += table(header, rows)

        for version in order:
            rows = []
            schematic = {row["label"]: row for row in runs["schematic"][cell][version]["transitions"]}
            for row in runs["extracted"][cell][version]["transitions"]:
                rows.append([
                    row["transition"], f"{schematic[row['label']]['threshold_mv']:.1f}", f"{row['threshold_mv']:.1f}",
                    f"{row['threshold_mv'] - schematic[row['label']]['threshold_mv']:+.1f}",
                    f"{row['vil_mv']:.0f}", f"{row['vih_mv']:.0f}", f"{row['nm_low_mv']:.0f}", f"{row['nm_high_mv']:.0f}",
                    f"{row['delay_ps']:.1f} ({'t_pLH' if row['output_rises'] else 't_pHL'})",
                ])
            lines.append(f"{cell}, {version} sizing, per transition (mV and ps; only the first threshold column is of the fold stage's netlist):")
            lines.append("")
            lines += table(["transition", "threshold, fold netlist", "threshold", "shift", "V_IL", "V_IH", "NM_L", "NM_H", "delay"], rows)

    lines += searched(args.search, shipped)
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
