#!/usr/bin/env python3
"""Liberty of one corner from the characteriser's figures, and a reader for the Liberty that it writes."""

import argparse
import json
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from char import gates  # noqa: E402
from char.characterise import POWER, corners, settings  # noqa: E402
from char.ngspice import MeasureError  # noqa: E402

PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
TEMPLATE = "table_7x7"
ENERGY_TEMPLATE = "energy_7x7"
INPUT_TEMPLATE = "energy_7"
TIMES = 1e9
FARADS = 1e12
WATTS = 1e9
JOULES = 1e12


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("    " * self.depth + text)

    def attribute(self, name, value, quoted=False):
        value = f'"{value}"' if quoted else value
        self.line(f"{name} : {value};")

    def open(self, kind, name=""):
        self.line(f"{kind} ({name}) {{" if name != "" else f"{kind} () {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def row_table(self, kind, template, slews, values, scale):
        self.open(kind, f'"{template}"')
        self.line(f"index_1 ({row(slew * TIMES for slew in slews)});")
        self.line(f"values ({row(value * scale for value in values)});")
        self.close()

    def table(self, kind, template, slews, loads, values, scale):
        self.open(kind, f'"{template}"')
        self.line(f"index_1 ({row(slew * TIMES for slew in slews)});")
        self.line(f"index_2 ({row(load * FARADS for load in loads)});")
        self.line("values (" + ", \\\n".join(("" if at == 0 else " " * (4 * self.depth + 8)) + row(value * scale for value in values[at])
                                             for at in range(len(values))) + ");")
        self.close()


def lef_area(path):
    try:
        with open(path) as handle:
            match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", handle.read(), re.M)
    except OSError:
        raise MeasureError(f"no LEF {os.path.relpath(path, ROOT)}")
    if not match:
        raise MeasureError(f"{os.path.relpath(path, ROOT)} has no SIZE")
    return float(match.group(1)) * float(match.group(2))


def header(out, corner, library, slowest):
    out.open("library", f'"{library}"')
    out.line('technology ("cmos");')
    out.attribute("delay_model", "table_lookup")
    for name, value in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("current_unit", "1mA"),
                        ("leakage_power_unit", "1nW"), ("pulling_resistance_unit", "1kohm")):
        out.attribute(name, value, quoted=True)
    out.line('capacitive_load_unit (1, "pf");')
    out.attribute("nom_process", 1)
    out.attribute("nom_temperature", number(corner["temp"]))
    out.attribute("nom_voltage", number(corner["vdd"]))
    for edge in ("rise", "fall"):
        out.attribute(f"slew_lower_threshold_pct_{edge}", 20)
        out.attribute(f"slew_upper_threshold_pct_{edge}", 80)
        out.attribute(f"input_threshold_pct_{edge}", 50)
        out.attribute(f"output_threshold_pct_{edge}", 50)
    out.attribute("slew_derate_from_library", 1)
    # the tables end at the slowest input edge characterised
    out.attribute("default_max_transition", number(slowest))
    out.attribute("default_operating_conditions", library.removeprefix("slate__"), quoted=True)
    out.open("operating_conditions", f'"{library.removeprefix("slate__")}"')
    out.attribute("process", 1)
    out.attribute("temperature", number(corner["temp"]))
    out.attribute("voltage", number(corner["vdd"]))
    out.close()
    for name in PG_TYPES:
        out.line(f"voltage_map ({name}, {number(corner['vdd'] if name in POWER else 0)});")
    points = ", ".join(str(k) for k in range(1, 8))
    out.open("power_lut_template", f'"{INPUT_TEMPLATE}"')
    out.attribute("variable_1", "input_transition_time")
    out.line(f'index_1 ("{points}");')
    out.close()
    for kind, name, first in (("lu_table_template", TEMPLATE, "input_net_transition"), ("power_lut_template", ENERGY_TEMPLATE, "input_transition_time")):
        out.open(kind, f'"{name}"')
        out.attribute("variable_1", first)
        out.attribute("variable_2", "total_output_net_capacitance")
        out.line(f'index_1 ("{points}");')
        out.line(f'index_2 ("{points}");')
        out.close()


def supply_pins(out, ports):
    for port in ports:
        if port in PG_TYPES:
            out.open("pg_pin", f'"{port}"')
            out.attribute("pg_type", PG_TYPES[port])
            out.attribute("voltage_name", port, quoted=True)
            out.close()


def related(out, ports):
    out.attribute("related_ground_pin", "VGND", quoted=True)
    out.attribute("related_power_pin", "VPWR", quoted=True)
    if "VPB" in ports:
        out.attribute("related_bias_pin", "VNB VPB", quoted=True)


def leakage(out, figures):
    states = figures["leakage"]
    for state in states:
        if state["when"]:
            out.open("leakage_power")
            out.attribute("when", state["when"], quoted=True)
            out.attribute("value", number(state["power"] * WATTS))
            out.close()
    out.attribute("cell_leakage_power", number(sum(state["power"] for state in states) / len(states) * WATTS))


def gate_cell(out, figures, gate):
    sequential = gate.holds()
    ports = figures["ports"]
    slews, loads = figures["slews"], figures["loads"]
    if sequential:
        out.open("statetable", f'"{" ".join(gate.inputs)}", "IQ"')
        out.attribute("table", ", ".join(gates.statetable(gate)), quoted=True)
        out.close()
        out.open("pin", '"IQ"')
        out.attribute("direction", "internal")
        out.attribute("internal_node", "IQ", quoted=True)
        out.close()
    for pin in gate.inputs:
        capacitance = figures["capacitance"][pin]
        out.open("pin", f'"{pin}"')
        out.attribute("direction", "input")
        out.attribute("capacitance", number(capacitance["mean"] * FARADS))
        out.attribute("rise_capacitance", number(capacitance["rise"] * FARADS))
        out.attribute("fall_capacitance", number(capacitance["fall"] * FARADS))
        related(out, ports)
        for entry in figures["input_energy"].get(pin, []):
            out.open("internal_power")
            if entry["when"]:
                out.attribute("when", entry["when"], quoted=True)
            for edge in ("rise", "fall"):
                out.row_table(f"{edge}_power", INPUT_TEMPLATE, slews, entry[edge], JOULES)
            out.close()
        out.close()
    out.open("pin", f'"{gate.output}"')
    out.attribute("direction", "output")
    out.attribute("function", "IQ" if sequential else gates.function(gate), quoted=True)
    out.attribute("max_capacitance", number(loads[-1] * FARADS))
    related(out, ports)
    sense = "negative_unate" if gate.inverting else "positive_unate"
    groups = [[arc] for arc in figures["arcs"]] if sequential else [
        [arc for arc in figures["arcs"] if arc["pin"] == pin] for pin in gate.inputs]
    for group in groups:
        out.open("timing")
        out.attribute("related_pin", group[0]["pin"], quoted=True)
        out.attribute("timing_sense", sense)
        out.attribute("timing_type", "combinational")
        if group[0]["when"]:
            out.attribute("when", group[0]["when"], quoted=True)
        for arc in group:
            edge = "rise" if arc["rises"] else "fall"
            out.table(f"cell_{edge}", TEMPLATE, slews, loads, arc["delay"], TIMES)
            out.table(f"{edge}_transition", TEMPLATE, slews, loads, arc["slew"], TIMES)
        out.close()
    for group in groups:
        out.open("internal_power")
        out.attribute("related_pin", group[0]["pin"], quoted=True)
        if group[0]["when"]:
            out.attribute("when", group[0]["when"], quoted=True)
        for arc in group:
            out.table(f"{'rise' if arc['rises'] else 'fall'}_power", ENERGY_TEMPLATE, slews, loads, arc["energy"], JOULES)
        out.close()
    out.close()


def tie_cell(out, figures):
    for port, value in (("HI", 1), ("LO", 0)):
        if port in figures["ports"]:
            out.open("pin", f'"{port}"')
            out.attribute("direction", "output")
            out.attribute("function", str(value), quoted=True)
            related(out, figures["ports"])
            out.close()


def write(corner, cells, figures_folder, lef_folder):
    out = Writer()
    out.lines.append(f"/* Generated by char/liberty.py from the characterisation at corner {corner['name']}; do not edit. */")
    header(out, corner, corner["library"], settings()["slews_ns"][-1])
    for cell in cells:
        path = os.path.join(figures_folder, corner["name"], f"{cell}.json")
        try:
            with open(path) as handle:
                figures = json.load(handle)
        except (OSError, json.JSONDecodeError) as error:
            raise MeasureError(f"cannot read the figures of {cell} at {corner['name']} ({error})")
        out.open("cell", f'"{cell}"')
        out.attribute("area", number(lef_area(os.path.join(lef_folder, f"{cell}.lef"))))
        supply_pins(out, figures["ports"])
        if figures.get("leakage"):
            leakage(out, figures)
        gate = gates.GATES.get(cell)
        if gate:
            gate_cell(out, figures, gate)
        else:
            tie_cell(out, figures)
        out.close()
    out.close()
    return "\n".join(out.lines) + "\n"


# Reader

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


class Group:
    def __init__(self, kind, names):
        self.kind, self.names = kind, names
        self.attributes, self.complex, self.groups = {}, {}, []

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def get(self, kind, name):
        for group in self.all(kind):
            if group.name == name:
                return group
        return None


def tokens(text):
    position, found = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise MeasureError(f"Liberty: cannot read {text[position:position + 30]!r}")
        word = match.group(0)
        position = match.end()
        if word.isspace() or word.startswith("/*") or word == "\\\n":
            continue
        found.append(word[1:-1] if word.startswith('"') else word)
    return found


def read(text):
    """The library group of a Liberty text."""
    words = tokens(text)
    at = 0

    def expect(word):
        nonlocal at
        if at >= len(words) or words[at] != word:
            raise MeasureError(f"Liberty: expected {word!r} at token {at}, found {words[at] if at < len(words) else 'the end'!r}")
        at += 1

    def arguments():
        nonlocal at
        expect("(")
        found = []
        while at < len(words) and words[at] != ")":
            if words[at] != ",":
                found.append(words[at])
            at += 1
        expect(")")
        return found

    def body(group):
        nonlocal at
        while at < len(words) and words[at] != "}":
            name = words[at]
            at += 1
            if at < len(words) and words[at] == ":":
                at += 1
                if at >= len(words):
                    raise MeasureError(f"Liberty: {name} has no value")
                group.attributes[name] = words[at]
                at += 1
                expect(";")
            elif at < len(words) and words[at] == "(":
                names = arguments()
                if at < len(words) and words[at] == "{":
                    at += 1
                    child = Group(name, names)
                    body(child)
                    expect("}")
                    group.groups.append(child)
                else:
                    expect(";")
                    group.complex.setdefault(name, []).append(names)
            else:
                raise MeasureError(f"Liberty: {name!r} is neither an attribute nor a group")

    if not words or words[0] != "library":
        raise MeasureError("Liberty: the text holds no library group")
    at = 1
    names = arguments()
    expect("{")
    library = Group("library", names)
    body(library)
    expect("}")
    if at != len(words):
        raise MeasureError(f"Liberty: {words[at]!r} follows the library group")
    return library


def numbers(text):
    try:
        return [float(word) for word in text.replace("\\", " ").split(",")]
    except ValueError:
        raise MeasureError(f"Liberty: {text[:40]!r} is not a list of numbers")


def lookup(group, slew_index, load_index):
    """The table entry at the given indices, with its slew and load."""
    slews, loads = (numbers(group.complex[name][0][0]) for name in ("index_1", "index_2"))
    rows = [numbers(text) for text in group.complex["values"][0]]
    if len(rows) != len(slews) or any(len(values) != len(loads) for values in rows):
        raise MeasureError(f"Liberty: a {group.kind} table is not {len(slews)} by {len(loads)}")
    if not (0 <= slew_index < len(slews) and 0 <= load_index < len(loads)):
        raise MeasureError(f"Liberty: a {group.kind} table has no entry ({slew_index}, {load_index})")
    return rows[slew_index][load_index], slews[slew_index], loads[load_index]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--figures", default=os.path.join(ROOT, "build", "char"))
    parser.add_argument("--lef", default=os.path.join(ROOT, "build", "lef"))
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        corner = corners()[args.corner]
    except KeyError:
        raise SystemExit(f"liberty: no corner {args.corner}")
    try:
        text = write(corner, args.cells, args.figures, args.lef)
        read(text)
    except MeasureError as error:
        raise SystemExit(f"liberty: {error}")
    with open(args.out, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
