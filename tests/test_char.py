"""Tests for the characteriser, the Liberty it writes and the Verilog taken from it."""

import os
import re
import subprocess
import tempfile
import unittest

import numpy

from char import characterise, gates, liberty, verilog
from char.ngspice import MeasureError, read_columns
from tests.common import ROOT, TextFiles, library_cells

CASES = os.path.join(ROOT, "tests", "cases", "char")
TYPICAL = os.path.join(ROOT, "lib", "slate__tt_025C_1v80.lib")
EXTRACTED = os.path.join(ROOT, "build", "extracted")
VDD = 1.8


def ramp_columns(output_end, rising=True, supplies=1):
    """Time, input, output, supply currents and the input's current of a made-up trial."""
    time = numpy.linspace(0, 1e-9, 201)
    vin = numpy.clip((time - 0.2e-9) / 0.1e-9, 0, 1) * VDD
    vout = numpy.clip((time - 0.3e-9) / 0.3e-9, 0, 1) * output_end
    if not rising:
        vin, vout = VDD - vin, VDD - vout
    currents = [numpy.zeros_like(time) for _ in range(supplies + 1)]
    return numpy.array([time, vin, vout, *currents])


class Fake:
    pass


def fake_trial(rising=True):
    trial = Fake()
    trial.move = gates.Transition("A", {}, rising, 0 if rising else 1)
    trial.rises, trial.slew, trial.load = rising, 1e-11, 1e-15
    return trial


class MeasureTest(unittest.TestCase):
    config = {"settled_share": 0.02}

    def test_delay_and_slew(self):
        result = characterise.measure_arc(ramp_columns(VDD), fake_trial(), VDD, 1, self.config, [0.0])
        # input at half swing at 0.25 ns, output at 0.45 ns, 20 % to 80 % over 0.18 ns
        self.assertAlmostEqual(result["delay"], 0.2e-9, delta=1e-13)
        self.assertAlmostEqual(result["slew"], 0.18e-9, delta=1e-13)

    def test_falling_edges(self):
        result = characterise.measure_arc(ramp_columns(VDD, rising=False), fake_trial(rising=False), VDD, 1, self.config, [0.0])
        self.assertAlmostEqual(result["delay"], 0.2e-9, delta=1e-13)

    def test_settled_share(self):
        # ends 1.9 % short of VDD (passes) and 2.1 % short (fails)
        characterise.measure_arc(ramp_columns(VDD * 0.981), fake_trial(), VDD, 1, self.config, [0.0])
        with self.assertRaisesRegex(MeasureError, "short of its rail"):
            characterise.measure_arc(ramp_columns(VDD * 0.979), fake_trial(), VDD, 1, self.config, [0.0])

    def test_never_crosses(self):
        with self.assertRaisesRegex(MeasureError, "never crosses"):
            characterise.measure_arc(ramp_columns(VDD * 0.7), fake_trial(), VDD, 1, self.config, [0.0])

    def test_supply_energy(self):
        # 1 mA for 0.1 ns from VPWR is 0.1 pC, so 0.18 pJ at 1.8 V
        columns = ramp_columns(VDD)
        columns[3][(columns[0] >= 0.3e-9) & (columns[0] < 0.4e-9)] = -1e-3
        result = characterise.measure_arc(columns, fake_trial(), VDD, 1, self.config, [0.0])
        self.assertAlmostEqual(result["energy"], 0.18e-12, delta=0.01e-12)

    def test_standing_current(self):
        # 1 uA drawn all along is the end state's leakage, not energy of the edge
        columns = ramp_columns(VDD)
        columns[3][:] = -1e-6
        self.assertAlmostEqual(characterise.measure_arc(columns, fake_trial(), VDD, 1, self.config, [-1e-6])["energy"], 0.0)
        self.assertAlmostEqual(characterise.measure_arc(columns, fake_trial(), VDD, 1, self.config, [0.0])["energy"], 1.8e-15)

    def test_input_crosses_once(self):
        columns = ramp_columns(VDD)
        columns[1][(columns[0] > 0.5e-9) & (columns[0] < 0.6e-9)] = 0.0
        with self.assertRaisesRegex(MeasureError, "crosses 0.9 V 2 times"):
            characterise.measure_arc(columns, fake_trial(), VDD, 1, self.config, [0.0])

    def test_quiet_edge(self):
        # the output of a quiet edge may move 0.89 V but not 0.91 V (half of VDD)
        trial = fake_trial()
        trial.level = 0
        for peak, kept in ((0.89, True), (0.91, False)):
            columns = ramp_columns(0.0)
            columns[2][(columns[0] > 0.4e-9) & (columns[0] < 0.5e-9)] = peak
            if kept:
                characterise.measure_quiet(columns, trial, VDD, 1, self.config, [0.0])
            else:
                with self.assertRaisesRegex(MeasureError, "half the swing"):
                    characterise.measure_quiet(columns, trial, VDD, 1, self.config, [0.0])
        with self.assertRaisesRegex(MeasureError, "off its rail"):
            characterise.measure_quiet(ramp_columns(0.05 * VDD), trial, VDD, 1, self.config, [0.0])

    def test_quiet_edges_at_every_slew(self):
        gate = gates.GATES["th22_1"]
        measured = [{"pin": "A", "side": {"B": 0}, "rising": rising, "level": 0, "slew_in": slew, "energy": 1e-15}
                    for rising in (True, False) for slew in (1e-11, 2e-11)]
        found = characterise.input_energy(gate, measured, [1e-11, 2e-11])
        self.assertEqual(found["A"][0]["when"], "!B&!Z")
        with self.assertRaisesRegex(MeasureError, "every slew"):
            characterise.input_energy(gate, measured[1:], [1e-11, 2e-11])

    def test_lost_state(self):
        # th22_1 held at A=0, B=1 with Z at 0: 0.17 V is kept, 0.19 V is lost (10 % of VDD)
        gate = gates.GATES["th22_1"]
        config = characterise.settings()
        holds = [characterise.Hold(gate, {"A": 0, "B": 1}, 0, VDD, config)]
        names = ("vvpwr", "vvpb", "va", "vb")
        for level, kept in ((0.17, True), (0.19, False)):
            log = "".join(f"hold0_{name} = -1e-10\n" for name in names) + f"hold0_out = {level}\n"
            if kept:
                characterise.leakage(gate, holds, log, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Z"], VDD)
            else:
                with self.assertRaisesRegex(MeasureError, "lost its output"):
                    characterise.leakage(gate, holds, log, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Z"], VDD)


class SlowestTest(unittest.TestCase):
    quick = {"delay": 100e-12, "slew": 50e-12, "energy": 1e-15, "side": {"B": 0}}
    slow = {"delay": 130e-12, "slew": 40e-12, "energy": 2e-15, "side": {"B": 1}}

    def test_both_orders(self):
        self.assertIs(characterise.slowest([self.quick, self.slow]), self.slow)
        self.assertIs(characterise.slowest([self.slow, self.quick]), self.slow)

    def test_none(self):
        with self.assertRaises(MeasureError):
            characterise.slowest([])

    def test_table_takes_the_slowest_state(self):
        gate = gates.GATES["th23w2_1"]
        sides = next(sides for pin, rises, sides in gates.arcs(gate) if pin == "A" and rises)
        self.assertEqual(len(sides), 3)
        for order in (1, -1):
            measured = []
            for count, side in enumerate(sides[::order]):
                delay = 100e-12 + 10e-12 * count
                measured.append({"pin": "A", "rises": True, "side": side, "slew_in": 1e-11, "load": 1e-15,
                                 "delay": delay, "slew": delay / 2, "energy": 0.0})
            table = [arc for arc in characterise.tables(gate, measured + self.other_arcs(gate), [1e-11], [1e-15], VDD)
                     if arc["pin"] == "A" and arc["rises"]][0]
            self.assertAlmostEqual(table["delay"][0][0], 120e-12)
            self.assertAlmostEqual(table["slew"][0][0], 60e-12)
            self.assertEqual(table["slowest"], [gates.minterm(measured[-1]["side"])])

    def other_arcs(self, gate):
        return [{"pin": pin, "rises": rises, "side": side, "slew_in": 1e-11, "load": 1e-15, "delay": 1e-10, "slew": 1e-11, "energy": 0.0}
                for pin, rises, sides in gates.arcs(gate) for side in sides if not (pin == "A" and rises)]


class InputsTest(TextFiles, unittest.TestCase):
    def test_missing_netlist(self):
        corner = characterise.corners()["tt"]
        with self.assertRaisesRegex(MeasureError, "no extracted netlist"):
            characterise.characterise("inv_1", corner, characterise.settings(), self.folder.name, self.folder.name)

    def test_netlist_without_the_cell(self):
        self.write("inv_1.spice", ".subckt other A Y VGND VNB VPB VPWR\n.ends\n")
        with self.assertRaisesRegex(MeasureError, "holds no .subckt inv_1"):
            characterise.subckt_ports(os.path.join(self.folder.name, "inv_1.spice"), "inv_1")

    def test_garbled_wave_line(self):
        good = self.write("good.txt", "0 0 1\n1e-9 1.8 0\n")
        self.assertEqual(read_columns(good, 2).shape, (3, 2))
        garbled = self.write("garbled.txt", "0 0 1\n1e-9 1.8 O\n")
        with self.assertRaisesRegex(MeasureError, "line 2"):
            read_columns(garbled, 2)
        short = self.write("short.txt", "0 0 1\n1e-9 1.8\n")
        with self.assertRaisesRegex(MeasureError, "line 2"):
            read_columns(short, 2)
        with self.assertRaisesRegex(MeasureError, "cannot read"):
            read_columns(os.path.join(self.folder.name, "absent.txt"), 2)

    def test_garbled_print(self):
        names = ["hold0_vvpwr", "hold0_out"]
        found = characterise.read_values("hold0_vvpwr = -2.5e-10\nhold0_out = 1.8\n", names)
        self.assertEqual(found["hold0_vvpwr"], -2.5e-10)
        with self.assertRaisesRegex(MeasureError, "printed hold0_out"):
            characterise.read_values("hold0_vvpwr = -2.5e-10\nhold0_out = nan(x)\n", names)
        with self.assertRaisesRegex(MeasureError, "no hold0_out"):
            characterise.read_values("hold0_vvpwr = -2.5e-10\n", names)

    def test_ngspice_error_fails(self):
        corner = characterise.corners()["tt"]
        self.write("inv_1.spice", ".subckt inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB no_such_model w=0.42 l=0.15\n.ends\n")
        with self.assertRaises(MeasureError):
            characterise.characterise("inv_1", corner, characterise.settings(), self.folder.name, self.folder.name)

    def test_corner_names(self):
        names = {name: corner["library"] for name, corner in characterise.corners().items()}
        self.assertEqual(names, {"tt": "slate__tt_025C_1v80", "ss": "slate__ss_100C_1v60"})


class GateViewsTest(unittest.TestCase):
    def test_functions(self):
        self.assertEqual(gates.function(gates.GATES["inv_1"]), "!A")
        self.assertEqual(gates.function(gates.GATES["th12_1"]), "A | B")
        self.assertEqual(gates.function(gates.GATES["th22_1"]), "A & B")
        self.assertEqual(gates.function(gates.GATES["th23w2_1"]), "A | (B & C)")

    def test_sequential(self):
        self.assertEqual([gates.GATES[name].holds() for name in ("inv_1", "th12_1", "th22_1", "th23w2_1")], [False, False, True, True])

    def test_statetable(self):
        rows = gates.statetable(gates.GATES["th23w2_1"])
        self.assertEqual(rows[:4], ["L L L : - : L", "L L H : - : N", "L H L : - : N", "L H H : - : H"])
        self.assertTrue(all(row.endswith(": H") for row in rows[4:]))

    def test_conditions(self):
        arcs = {(pin, rises): gates.when(sides) for pin, rises, sides in gates.arcs(gates.GATES["th23w2_1"])}
        self.assertEqual(arcs[("A", True)], "!B&!C | !B&C | B&!C")
        self.assertEqual(arcs[("A", False)], "!B&!C")
        self.assertEqual(arcs[("B", True)], "!A&C")
        self.assertEqual(arcs[("B", False)], "!A&!C")

    def test_leakage_states(self):
        states = [gates.leakage_when(gates.GATES["th22_1"], values, level) for values, level in gates.leakage_states(gates.GATES["th22_1"])]
        self.assertEqual(states, ["!A&!B", "!A&B&!Z", "!A&B&Z", "A&!B&!Z", "A&!B&Z", "A&B"])

    def test_paths_start_where_the_output_is_decided(self):
        gate = gates.GATES["th22_1"]
        self.assertEqual(gates.path_to(gate, {"A": 1, "B": 0}, 1), [{"A": 1, "B": 1}, {"A": 1, "B": 0}])
        self.assertEqual(gates.path_to(gate, {"A": 1, "B": 1}, 1), [{"A": 1, "B": 1}])


class LibertyTest(unittest.TestCase):
    def test_committed_library_reads(self):
        with open(TYPICAL) as handle:
            text = handle.read()
        self.assertIn("generated by char/liberty.py", text.splitlines()[0].lower())
        library = liberty.read(text)
        self.assertEqual({cell.name for cell in library.all("cell")}, set(library_cells()))

    def test_slew_limit_is_the_end_of_the_tables(self):
        for path in (TYPICAL, TYPICAL.replace("tt_025C_1v80", "ss_100C_1v60")):
            with self.subTest(path=path), open(path) as handle:
                text = handle.read()
            limits = re.findall(r"default_max_transition : ([\d.]+);", text)
            slowest = {max(float(value) for value in row.split(", "))
                       for row in re.findall(r'index_1 \("([^"]+)"\);', text) if "." in row}
            self.assertEqual(len(limits), 1, path)
            self.assertEqual({float(limits[0])}, slowest, path)

    def test_garbled_library(self):
        with open(TYPICAL) as handle:
            text = handle.read()
        for broken in (text[: len(text) // 2], text.replace("index_1 (", "index_1 :", 1), "cell (x) { }", ""):
            with self.assertRaises(MeasureError):
                liberty.read(broken)

    def test_lookup(self):
        with open(os.path.join(CASES, "entries.lib")) as handle:
            cell = liberty.read(handle.read()).get("cell", "th22_1")
        table = cell.get("pin", "Z").all("timing")[0].all("cell_rise")[0]
        self.assertEqual(liberty.lookup(table, 3, 4), (1.34, 0.4, 50.0))
        with self.assertRaisesRegex(MeasureError, "no entry"):
            liberty.lookup(table, 3, 5)


class VerilogTest(unittest.TestCase):
    def test_table_entry(self):
        # each entry of the case is 1 (rise) or 2 (fall), plus a tenth of its row and a hundredth of its column
        with open(os.path.join(CASES, "entries.lib")) as handle:
            cell = liberty.read(handle.read()).get("cell", "th22_1")
        text = verilog.model(cell, 3, 4, "a test case")
        self.assertIn("(A => Z) = (1.340, 2.340);", text)
        self.assertIn("(B => Z) = (1.340, 2.340);", text)
        self.assertIn("     1 0 : ? : -;", text)

    def test_committed_models(self):
        config = characterise.settings()
        with open(TYPICAL) as handle:
            library = liberty.read(handle.read())
        for cell in library.all("cell"):
            with self.subTest(cell=cell.name):
                with open(os.path.join(ROOT, "verilog", f"{cell.name}.v")) as handle:
                    committed = handle.read()
                stated = {}
                for block in re.findall(r"(?s)specify\n(.*?)endspecify", committed):
                    for line in block.strip().splitlines():
                        match = re.fullmatch(r"\s*\((\w+) => (\w+)\) = \((\d+\.\d{3}), (\d+\.\d{3})\);", line)
                        self.assertTrue(match, f"unread specify line {line!r}")
                        stated[match.group(1), match.group(2)] = (match.group(3), match.group(4))
                expected = {}
                for pin in cell.all("pin"):
                    for timing in pin.all("timing"):
                        for edge, at in (("rise", 0), ("fall", 1)):
                            for table in timing.all(f"cell_{edge}"):
                                value, _, _ = liberty.lookup(table, config["verilog_slew_index"], config["verilog_load_index"])
                                pair = expected.setdefault((timing.attributes["related_pin"], pin.name), [None, None])
                                pair[at] = max(value, pair[at] or value)
                self.assertEqual(set(stated), set(expected))
                # exactly the entry, rounded as the writer rounds it (0.3075 is written 0.307)
                for path, (rise, fall) in stated.items():
                    self.assertEqual((rise, fall), tuple(f"{value:.3f}" for value in expected[path]), path)

    def test_bad_function(self):
        with self.assertRaises(MeasureError):
            verilog.expression("A + B'")


class SecondSimulationTest(unittest.TestCase):
    """Energy, leakage and pin capacitance at one point each, from decks written here with ngspice's own integral."""

    def cell(self, name):
        netlist = os.path.join(EXTRACTED, f"{name}.spice")
        self.assertTrue(os.path.exists(netlist), "run make build/extracted/.done first")
        with open(TYPICAL) as handle:
            return netlist, liberty.read(handle.read()).get("cell", name)

    def simulate(self, netlist, circuit, control):
        models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
        deck = "\n".join(["* second simulation", f".lib {models} tt", ".temp 25", f'.include "{netlist}"',
                           ".option klu method=gear reltol=1e-4", *circuit, ".control", *control, "quit", ".endc", ".end", ""])
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "second.sp")
            with open(path, "w") as handle:
                handle.write(deck)
            done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
        self.assertEqual(done.returncode, 0, done.stdout[-2000:])
        return {match[0].lower(): float(match[1]) for match in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+.\deE]+)", done.stdout)}

    def test_inverter(self):
        netlist, cell = self.cell("inv_1")
        slews, loads = characterise.grid("inv_1", characterise.settings())
        slew, load = slews[0], loads[3]
        power = cell.get("pin", "Y").all("internal_power")[0]
        stated = {edge: liberty.lookup(power.all(f"{edge}_power")[0], 0, 3)[0] * 1e-12 for edge in ("rise", "fall")}
        leaks = {group.attributes["when"]: float(group.attributes["value"]) * 1e-9 for group in cell.all("leakage_power")}
        pin = cell.get("pin", "A")
        farads = {edge: float(pin.attributes[f"{edge}_capacitance"]) * 1e-12 for edge in ("rise", "fall")}

        ramp = slew / 0.6
        edges = f"pwl(0 {VDD} 1n {VDD} {1e-9 + ramp:.6g} 0 4n 0 {4e-9 + ramp:.6g} {VDD})"
        circuit = [
            "x1 a 0 0 s1 s1 y inv_1", f"vs1 s1 0 {VDD}", f"va a 0 {edges}", f"cl y 0 {load:.6g}",
            "x2 lo 0 0 s2 s2 y2 inv_1", f"vs2 s2 0 {VDD}", "vlo lo 0 0",
            "x3 hi 0 0 s3 s3 y3 inv_1", f"vs3 s3 0 {VDD}", f"vhi hi 0 {VDD}",
            "x4 a4 0 0 s4 s4 y4 inv_1", f"vs4 s4 0 {VDD}", f"va4 a4 0 {edges}", f"cl4 y4 0 {loads[0]:.6g}",
        ]
        values = self.simulate(netlist, circuit, [
            "op", f"let low = -{VDD}*i(vs2)", f"let high = -{VDD}*i(vs3)", "print low high",
            "tran 1p 7n 0 1p",
            "meas tran rise integ i(vs1) from=0.9n to=3.9n", "meas tran fall integ i(vs1) from=3.9n to=6.9n",
            "meas tran qfall integ i(va4) from=0.9n to=3.9n", "meas tran qrise integ i(va4) from=3.9n to=6.9n",
        ])
        drawn = {edge: -VDD * values[edge] for edge in ("rise", "fall")}

        # the rising output takes C VDD^2 from the supply, which the Liberty leaves out
        internal = drawn["rise"] - load * VDD ** 2
        self.assertAlmostEqual(stated["rise"], internal, delta=0.03 * internal)
        self.assertAlmostEqual(stated["fall"], drawn["fall"], delta=max(0.03 * abs(drawn["fall"]), 0.1e-15))
        self.assertAlmostEqual(leaks["!A"], values["low"], delta=0.02 * leaks["!A"])
        self.assertAlmostEqual(leaks["A"], values["high"], delta=0.02 * leaks["A"])
        for edge in ("rise", "fall"):
            measured = abs(values[f"q{edge}"]) / VDD
            self.assertAlmostEqual(farads[edge], measured, delta=0.03 * measured)

    def trial_energy(self, name, move, load):
        """Supply energy over the characteriser's own window, less the end state's leakage from the Liberty."""
        netlist, cell = self.cell(name)
        config = characterise.settings()
        slews, _ = characterise.grid(name, config)
        gate = gates.GATES[name]
        trial = characterise.Trial(gate, move, slews[0], load, VDD, config)
        after = {**move.side, move.pin: int(move.rising)}
        end = gates.leakage_when(gate, {pin: after[pin] for pin in gate.inputs}, trial.level)
        leak = next(float(group.attributes["value"]) * 1e-9 for group in cell.all("leakage_power") if group.attributes["when"] == end)
        ports = " ".join({"VGND": "0", "VNB": "0", "VPB": "s", "VPWR": "s"}.get(port, port.lower()) for port in characterise.subckt_ports(netlist, name))
        circuit = [f"x1 {ports} {name}", f"vs s 0 {VDD}", f"cl {gate.output.lower()} 0 {load:.6g}"]
        circuit += [f"v{pin.lower()} {pin.lower()} 0 pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"
                    for pin, points in trial.sources.items()]
        values = self.simulate(netlist, circuit, [f"tran 1p {trial.end:.6g} 0 1p", f"meas tran q integ i(vs) from={trial.start:.6g} to={trial.end:.6g}"])
        return cell, -VDD * values["q"] - leak * (trial.end - trial.start)

    def test_weighted_gate(self):
        # th23w2_1's B rising with A at 0 and C at 1, whose floating stack nodes draw a long tail
        gate = gates.GATES["th23w2_1"]
        move = next(move for move in gates.transitions(gate) if move.pin == "B" and move.rising)
        load = characterise.grid("th23w2_1", characterise.settings())[1][0]
        cell, drawn = self.trial_energy("th23w2_1", move, load)
        power = next(group for group in cell.get("pin", "Z").all("internal_power")
                     if group.attributes["related_pin"] == "B" and group.all("rise_power"))
        stated = liberty.lookup(power.all("rise_power")[0], 0, 0)[0] * 1e-12
        internal = drawn - load * VDD ** 2
        self.assertAlmostEqual(stated, internal, delta=0.03 * internal)

    def test_quiet_input(self):
        # th22_1's A rising and falling with B and Z at 0
        gate = gates.GATES["th22_1"]
        load = characterise.grid("th22_1", characterise.settings())[1][0]
        for rising in (True, False):
            move = gates.Transition("A", {"B": 0}, rising, 0)
            cell, drawn = self.trial_energy("th22_1", move, load)
            power = next(group for group in cell.get("pin", "A").all("internal_power") if group.attributes["when"] == "!B&!Z")
            values = power.all("rise_power" if rising else "fall_power")[0].complex["values"][0][0]
            stated = liberty.numbers(values)[0] * 1e-12
            self.assertAlmostEqual(stated, drawn, delta=max(0.03 * abs(drawn), 0.1e-15))


if __name__ == "__main__":
    unittest.main()
