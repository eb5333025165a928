#!/usr/bin/env python3
"""Second sources of the inverter, rails and compare benches, at one point each."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from char import liberty  # noqa: E402
from char.gates import GATES  # noqa: E402
from char.ngspice import MeasureError, ports, printed, run_deck  # noqa: E402
import sizing  # noqa: E402

TECH = os.path.join(ROOT, "tech", "slate.toml")
CONFIG = "signoff/slate.toml"
LIMITS = os.path.join(ROOT, "signoff", "slate.limits.toml")
MODELS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined")
KELVIN = 273.15
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def corner(name, path=LIMITS):
    """Process, supply and temperature of a corner of the locked limits."""
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle)["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise MeasureError(f"cannot read the corners of {path} ({error})")
    for entry in corners:
        if entry.get("name") == name:
            return entry
    raise MeasureError(f"{path} has no corner {name}")


def models(where):
    """The model section and temperature of a corner, as the sizing bench includes them."""
    return sizing.model_header({"corner": where["process"], "temp": where["temp"]})


# What a deck printed

def bench(name, names, where, config=CONFIG):
    """Figures of one bench at one corner, from the run that `signoff sim` makes of it."""
    # The exit status also counts rows of the bench that other cells leave open, so the
    # run is judged by its own fresh log and the figures in it.
    start = time.time()
    done = subprocess.run(
        ["signoff", "sim", config, name, "--corner", where],
        cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    output = done.stdout + done.stderr
    folder = re.search(r"runs in (\S+)", output)
    if "SIGNOFF ERROR" in output or not folder:
        raise MeasureError(f"signoff sim {name} --corner {where} failed: {output.strip()[-300:]}")
    log = os.path.join(ROOT, folder.group(1), name, where, "run.log")
    try:
        if os.path.getmtime(log) < start - 1:
            raise MeasureError(f"{log} is older than the run")
        with open(log) as handle:
            return printed(handle.read(), names)
    except OSError as error:
        raise MeasureError(f"no log of bench {name} ({error}); signoff sim said: {output.strip()[-300:]}")


# Liberty

def interpolate(group, slew, load):
    """A table's value at a slew and load inside it, bilinear."""
    slews, loads = (liberty.numbers(group.complex[index][0][0]) for index in ("index_1", "index_2"))
    rows = [liberty.numbers(text) for text in group.complex["values"][0]]
    if len(rows) != len(slews) or any(len(values) != len(loads) for values in rows):
        raise MeasureError(f"Liberty: a {group.kind} table is not {len(slews)} by {len(loads)}")
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise MeasureError(f"Liberty: slew {slew:g} and load {load:g} lie outside the {group.kind} table")
    column = [numpy.interp(load, loads, row) for row in rows]
    return float(numpy.interp(slew, slews, column))


def arc_tables(path, cell, pin="A", output="Y"):
    """Timing tables of an arc, the input pin's capacitance and the leakage of each state."""
    try:
        with open(path) as handle:
            library = liberty.read(handle.read())
    except OSError as error:
        raise MeasureError(f"cannot read {path} ({error})")
    group = library.get("cell", cell)
    if group is None:
        raise MeasureError(f"{path} has no cell {cell}")
    timing = [child for child in group.get("pin", output).groups if child.kind == "timing"]
    if len(timing) != 1:
        raise MeasureError(f"{cell} has {len(timing)} timing groups on {output}, not one")
    tables = {child.kind: child for child in timing[0].groups}
    leakage = {child.attributes.get("when"): float(child.attributes["value"]) for child in group.all("leakage_power")}
    capacitance = float(group.get("pin", pin).attributes["capacitance"])
    return tables, capacitance, leakage


# Junction of a lost tie

def model_card(model, length, width, path=None):
    """Parameters of the model bin that holds a device of this length and width (um)."""
    path = path or os.path.join(MODELS, "continuous", "models_fet.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path} ({error})")
    start = re.search(rf"(?m)^\.subckt\s+{re.escape(model)}\s", text)
    if not start:
        raise MeasureError(f"{path} has no subcircuit {model}")
    body = text[start.start():text.index(".ends", start.start())]
    chosen = []
    for card in re.finditer(r"\.model\s+\S+\s+[np]mos(.*?)(?=\.model|\Z)", body, re.S):
        found = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", card.group(1).replace("\n+", " ")))
        try:
            bounds = [float(found[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")]
        except (KeyError, ValueError):
            continue
        if bounds[0] <= length < bounds[1] and bounds[2] <= width < bounds[3]:
            chosen.append(found)
    if len(chosen) != 1:
        raise MeasureError(f"{len(chosen)} bins of {model} hold l = {length} and w = {width}, not one")
    return chosen[0]


def junction_drop(current, junctions, card, temperature):
    """Forward voltage of the source and drain junctions that carry current (A), in V.

    junctions are (area, perimeter, width) in um2 and um, and the saturation current
    scales from the card's tnom as in BSIM4.
    """
    try:
        density, sidewall, ideality, exponent, nominal = (
            float(card[key]) for key in ("jss", "jsws", "njs", "xtis", "tnom"))
        gate_edge = float(card.get("jswgs", 0))
        perimeters = int(card.get("permod", 1))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the model card lacks a junction parameter ({error})")
    # BSIM4 with permod = 1 takes PS with the gate edge in it, so the width comes off
    # before the sidewall term, and the gate edge has a term of its own.
    saturation = 0.0
    for area, perimeter, width in junctions:
        outer = max(perimeter - width, 0.0) if perimeters == 1 else perimeter
        saturation += density * area * 1e-12 + (sidewall * outer + gate_edge * width) * 1e-6
    if saturation <= 0 or current <= 0:
        raise MeasureError("a junction needs a positive saturation current and forward current")
    hot, cold = temperature + KELVIN, nominal + KELVIN

    def gap(kelvin):
        return 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108.0)

    def thermal(kelvin):
        return BOLTZMANN * kelvin / CHARGE

    scale = math.exp((gap(cold) / thermal(cold) - gap(hot) / thermal(hot) + exponent * math.log(hot / cold)) / ideality)
    return ideality * thermal(hot) * math.log(1 + current / (saturation * scale))


def devices(text, kind):
    """(area, perimeter, source net) of each device of a kind in an extracted netlist."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] != kind:
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            found.append((float(values["as"]), float(values["ps"]), float(values["l"]), float(values["w"]), words[3]))
        except (KeyError, ValueError):
            raise MeasureError(f"a {kind} has no as, ps, l or w: {line.strip()}")
    return found


def lost_tie(netlist, where, folder, current_ua):
    """Drops (mV) of inv_1 alone with its well, then its substrate, fed only by current_ua."""
    header = models(where)
    vdd = where["vdd"]
    body = [
        f"vpwr vpwr 0 {vdd}",
        "iwell_row vpb_w 0 {0}u".format(current_ua),
        "xwell 0 0 0 vpb_w vpwr y_w inv_1",
        "isub_row 0 vnb_s {0}u".format(current_ua),
        "xsub 0 0 vnb_s vpwr vpwr y_s inv_1",
        ".control",
        "op",
        "let well = (v(vpwr) - v(vpb_w)) * 1000",
        "let substrate = v(vnb_s) * 1000",
        'echo "well_mv = $&well"',
        'echo "substrate_mv = $&substrate"',
        ".endc",
    ]
    log = run_deck(folder, "lost_tie", header, [netlist], body, title="lost tie of inv_1")
    return printed(log, ["well_mv", "substrate_mv"])


# Comparisons

def within(figure, reference, percent):
    """figure lies within percent of reference."""
    if reference == 0:
        raise MeasureError("a relative bound needs a reference other than 0")
    return abs(figure - reference) <= abs(reference) * percent / 100


def same_order(first, second, reference_first, reference_second):
    """Both pairs put the same member first; a tie tells nothing, so it fails."""
    if first == second or reference_first == reference_second:
        return False
    return (first > second) == (reference_first > reference_second)


def row(figure, value, reference, bound, holds):
    return {"figure": figure, "value": value, "reference": reference, "bound": bound, "holds": bool(holds)}


def ramp_margins(path, after_ns, vil, vih):
    """NM_H and NM_L (V) of one ramp of the sizing bench, at its own V_IL and V_IH.

    V_OH and V_OL are the ramp's output at V_IL and V_IH, as inv_vtc takes them.
    """
    vin, vout = sizing.read_curve(path, after_ns)
    if len(vin) < 2 or not (numpy.all(numpy.isfinite(vin)) and numpy.all(numpy.isfinite(vout))):
        raise MeasureError(f"{os.path.basename(path)} holds no finite ramp after {after_ns:g} ns")
    order = numpy.argsort(vin, kind="stable")
    vin, vout = vin[order], vout[order]
    if not vin[0] <= vil < vih <= vin[-1]:
        raise MeasureError(f"V_IL {vil:g} V and V_IH {vih:g} V are not in order inside the ramp of {os.path.basename(path)}")
    high, low = (float(numpy.interp(level, vin, vout)) for level in (vil, vih))
    return {"nm_high": high - vih, "nm_low": vil - low}


def margins(deck, ramps, vdd, bound_mv):
    """NM_H and NM_L of inv_vtc (shares of VDD) against those of each ramp (V)."""
    if not ramps:
        raise MeasureError("no ramp of the sizing bench to set the noise margins against")
    rows = []
    for edge, ramp in ramps:
        for name, title in (("nm_high", "NM_H"), ("nm_low", "NM_L")):
            try:
                value, reference = float(deck[name]) * vdd, float(ramp[name])
            except (KeyError, TypeError, ValueError) as error:
                raise MeasureError(f"{title} of inv_vtc or of the ramp on {edge} is missing or not a number ({error})")
            if not (math.isfinite(value) and math.isfinite(reference)):
                raise MeasureError(f"{title} of inv_vtc or of the ramp on {edge} is not finite")
            rows.append(row(f"{title} against the ramp's V_IL and V_IH, {edge} (V)", value, reference,
                            f"{bound_mv} mV", abs(value - reference) * 1000 <= bound_mv))
    return rows


def inverter(config, where, folder):
    """V_M and the noise margins of inv_vtc against the sizing bench's own ramps of inv_1."""
    vdd = where["vdd"]
    deck = bench("inv_vtc", ["vm", "nm_high", "nm_low"], where["name"])
    netlist = os.path.join(ROOT, "build", "extracted", "inv_1.spice")
    with open(netlist) as handle:
        pins = ports(handle.read(), "inv_1")
    header = os.path.join(folder, "header.spice")
    os.makedirs(folder, exist_ok=True)
    with open(header, "w") as handle:
        handle.write(models(where))
    ramp = sizing.settings()
    place = os.path.join(folder, "sizing")
    moves = sizing.measure(GATES["inv_1"], {"ratio": "inv_1"}, {"inv_1": pins}, pins, f'.include "{header}"\n',
                           [netlist], place, vdd, ramp, delays=False, name="thresholds")["ratio"]

    vm = deck["vm"] * vdd
    rows = []
    ramps = []
    for move in moves:
        edge = move["transition"].describe()
        rows.append(row(f"V_M against the ramp threshold, {edge} (V)", vm, move["threshold"],
                        f"{config['threshold_mv']} mV", abs(vm - move["threshold"]) * 1000 <= config["threshold_mv"]))
        # The sizing bench's own nm_high_mv and nm_low_mv take the ramp's extremes, the
        # rails, as V_OH and V_OL, so the margins are taken again from its curve here.
        curve = os.path.join(place, f"curve_ratio_{move['transition'].label()}.txt")
        ramps.append((edge, ramp_margins(curve, 2 * ramp["settle_ns"], move["vil"], move["vih"])))
    return rows + margins(deck, ramps, vdd, config["noise_margin_mv"])


def fanout(config, where):
    """Fanout-of-four delays and output slews against the typical Liberty."""
    names = ["tplh_ps", "tphl_ps", "a_rise_slew_ps", "a_fall_slew_ps", "y_rise_slew_ps", "y_fall_slew_ps"]
    figures = bench("inv_delay", names, where["name"])
    tables, capacitance, _ = arc_tables(os.path.join(ROOT, "lib", "slate__tt_025C_1v80.lib"), "inv_1")
    load = config["load_inputs"] * capacitance
    rising_in, falling_in = figures["a_rise_slew_ps"] / 1000, figures["a_fall_slew_ps"] / 1000
    # The output rises on the falling input edge.
    stated = {
        "tplh_ps": interpolate(tables["cell_rise"], falling_in, load) * 1000,
        "tphl_ps": interpolate(tables["cell_fall"], rising_in, load) * 1000,
        "y_rise_slew_ps": interpolate(tables["rise_transition"], falling_in, load) * 1000,
        "y_fall_slew_ps": interpolate(tables["fall_transition"], rising_in, load) * 1000,
    }
    rows = []
    for name, percent in (("tplh_ps", config["delay_pct"]), ("tphl_ps", config["delay_pct"]),
                          ("y_rise_slew_ps", config["slew_pct"]), ("y_fall_slew_ps", config["slew_pct"])):
        rows.append(row(f"{name} against the Liberty at {load * 1000:.2f} fF", figures[name], stated[name],
                        f"{percent} %", within(figures[name], stated[name], percent)))
    # The delays lie closer together than their bound, so their order is held too.
    for name, rising, falling in (("delay", "tplh_ps", "tphl_ps"), ("output slew", "y_rise_slew_ps", "y_fall_slew_ps")):
        rows.append(row(f"{name}, rising against falling in the same order as the Liberty", figures[rising] - figures[falling],
                        stated[rising] - stated[falling], "same sign",
                        same_order(figures[rising], figures[falling], stated[rising], stated[falling])))
    return rows


def ties(config, where, folder):
    """Tie drops with the tie (the rails bench) and without it (inv_1 alone) against the junction."""
    figures = bench("rails", ["tap_1_well_drop_mv", "tap_1_substrate_drop_mv"], where["name"])
    current = config["tie_current_ua"] * 1e-6
    rows = []
    with open(os.path.join(ROOT, "build", "benches", "rails_tap_inv_1.spice")) as handle:
        text = handle.read()
    for name, port, rail in (("tap_1_well_drop_mv", "VPB", "VPWR"), ("tap_1_substrate_drop_mv", "VNB", "VGND")):
        match = re.search(rf"(?m)^R\S*\s+(?:{port}\s+{rail}|{rail}\s+{port})\s+(\S+)", text)
        if not match:
            raise MeasureError(f"the row's netlist has no resistor between {port} and {rail}")
        stated = current * float(match.group(1)) * 1000
        rows.append(row(f"{name}, tie present, against {config['tie_current_ua']} uA times the extracted short", figures[name], stated,
                        f"{config['tie_present_mv']} mV", abs(figures[name] - stated) <= config["tie_present_mv"]))

    # The junction is taken at every corner, because the temperature scaling is the part
    # of the estimate that a single point near tnom would not test.
    netlist = os.path.join(ROOT, "build", "extracted", "inv_1.spice")
    with open(netlist) as handle:
        text = handle.read()
    for name in config["junction_corners"]:
        at = corner(name)
        lost = lost_tie(netlist, at, os.path.join(folder, name), config["tie_current_ua"])
        # A at 0: both PMOS junctions sit at VPWR, and only the NMOS source at VGND.
        for label, kind, rails, key in (("well", "sky130_fd_pr__pfet_01v8", ("VPWR", "Y"), "well_mv"),
                                        ("substrate", "sky130_fd_pr__nfet_01v8", ("VGND",), "substrate_mv")):
            found = devices(text, kind)
            if len(found) != 1:
                raise MeasureError(f"inv_1 has {len(found)} {kind}, not one")
            area, perimeter, length, width, _ = found[0]
            card = model_card(kind, length, width)
            stated = junction_drop(current, [(area, perimeter, width)] * len(rails), card, at["temp"]) * 1000
            rows.append(row(f"{label} drop at {name}, tie lost, against the junction ({len(rails)} of area {area} um2)", lost[key],
                            stated, f"{config['junction_pct']} %", within(lost[key], stated, config["junction_pct"])))
    return rows


def leakage(config, where):
    """inv_1's leakage against the Liberty, and the cells without devices against none."""
    figures = bench("compare", ["inv_1_leak_a0_na", "inv_1_leak_a1_na"], where["name"])
    _, _, stated = arc_tables(os.path.join(ROOT, "lib", "slate__tt_025C_1v80.lib"), "inv_1")
    rows = []
    for name, when in (("inv_1_leak_a0_na", "!A"), ("inv_1_leak_a1_na", "A")):
        if when not in stated:
            raise MeasureError(f"the Liberty has no leakage of inv_1 when {when}")
        current = stated[when] / where["vdd"]
        rows.append(row(f"{name} against the Liberty's leakage power when {when} over VDD", figures[name], current,
                        f"{config['leak_pct']} %", within(figures[name], current, config["leak_pct"])))

    names = ["tap_1_leak_na", "fill_1_leak_na", "fill_2_leak_na"]
    empty = bench("rails", names, where["name"])
    for name in names:
        cell = name[:-len("_leak_na")]
        with open(os.path.join(ROOT, "build", "extracted", f"{cell}.spice")) as handle:
            parts = [line for line in handle if re.match(r"(?i)\s*[xmdq]", line)]
        if parts:
            raise MeasureError(f"{cell} holds a device, so no current of zero can be stated: {parts[0].strip()}")
        rows.append(row(f"{name} against no device in the extracted netlist", empty[name], 0.0,
                        f"{config['empty_leak_na']} nA", abs(empty[name]) <= config["empty_leak_na"]))
    return rows


def compare_all(folder):
    config = sizing.settings(TECH, "crosscheck")
    where = corner(config["corner"])
    return inverter(config, where, folder) + fanout(config, where) + ties(config, where, folder) + leakage(config, where)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "crosscheck"), help="folder of the ngspice runs")
    args = parser.parse_args()
    try:
        rows = compare_all(os.path.abspath(args.work))
    except (MeasureError, OSError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    for entry in rows:
        print(f"{'holds' if entry['holds'] else 'FAILS'}  {entry['figure']}: {entry['value']:.6g} against {entry['reference']:.6g} ({entry['bound']})")
    return 0 if all(entry["holds"] for entry in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
