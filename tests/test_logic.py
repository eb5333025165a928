"""Truth tables of the cell schematics against char/gates.py, in ngspice."""

import itertools
import os
import re
import unittest

from char.characterise import read_values
from char.gates import GATES, path_to
from char.ngspice import ports, run_deck
from tests.common import ROOT, TextFiles

MODELS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
VDD = 1.8
STEP = 4e-9
EDGE = 50e-12
SAMPLE_LEAD = 100e-12
MAX_STEP = 50e-12
NETS = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}


def bits(values):
    return "".join(f"{name}{value}" for name, value in values.items())


def schedule(gate):
    """Steps as (where, input vector, expected output), run after run."""
    steps = []
    # a one-input cell flips its input once
    orders = list(itertools.permutations(gate.inputs, 2)) or [(name,) for name in gate.inputs]
    for values in gate.vectors():
        for state in (0, 1):
            try:
                path = path_to(gate, values, state)
            except ValueError:
                continue
            for order in orders:
                run = f"{bits(values)} {gate.output}={state}, {' then '.join(order)}"

                # the first vector of a path sets the output whatever came before
                level = 0
                for number, vector in enumerate(path):
                    level = gate.next(vector, level)
                    steps.append((f"{run}, preset step {number}", vector, level))
                assert level == state, run

                vector = values
                for name in order:
                    vector = dict(vector, **{name: 1 - vector[name]})
                    level = gate.next(vector, level)
                    steps.append((f"{run}, flip {name}", vector, level))
    return steps


def source(pin, steps):
    points = [(0.0, steps[0][1][pin])]
    for number, (_, vector, _) in enumerate(steps[1:], 1):
        if vector[pin] != points[-1][1]:
            points += [(number * STEP, points[-1][1]), (number * STEP + EDGE, vector[pin])]
    text = " ".join(f"{time * 1e9:.3f}n {value * VDD:g}" for time, value in points)
    return f"v{pin.lower()} {pin.lower()} 0 pwl({text})"


def mismatches(gate, netlist, subckt, folder):
    """The number of steps, and every step where the output is off the model's level; a missing measure raises."""
    steps = schedule(gate)
    with open(netlist) as handle:
        pins = ports(handle.read(), subckt)
    nets = [pin.lower() if pin in gate.inputs else "z" if pin == gate.output else NETS[pin] for pin in pins]

    body = [f"vpwr vpwr 0 {VDD:g}"]
    body += [source(pin, steps) for pin in gate.inputs]
    body.append(f"x1 {' '.join(nets)} {subckt}")
    body.append(f".tran 10p {len(steps) * STEP * 1e9:.3f}n 0 {MAX_STEP * 1e12:.0f}p")
    names = [f"z{number}" for number in range(len(steps))]
    for number, name in enumerate(names):
        body.append(f".meas tran {name} find v(z) at={((number + 1) * STEP - SAMPLE_LEAD) * 1e9:.3f}n")

    header = f".lib {MODELS} tt\n.temp 25\n"
    log = run_deck(folder, subckt, header, [netlist], body, title="truth table")
    found = read_values(log, names)

    wrong = []
    for name, (where, _, level) in zip(names, steps):
        volts = found[name]
        if not (volts > 0.9 * VDD if level else volts < 0.1 * VDD):
            wrong.append(f"{where}: {gate.output} = {volts:.3f} V, expected {level}")
    return len(steps), wrong


class TruthTableTest(TextFiles, unittest.TestCase):
    CELLS = [
        ("inv_2", "cells/inv_2.spice", "inv_2"),
        ("inv_2", "study/study_inv_2_centred.spice", "study_inv_2_centred"),
        ("buf_2", "cells/buf_2.spice", "buf_2"),
        ("buf_2", "study/study_buf_2_centred.spice", "study_buf_2_centred"),
        ("th12_1", "cells/th12_1.spice", "th12_1"),
        ("th22_1", "cells/th22_1.spice", "th22_1"),
        ("th23w2_1", "cells/th23w2_1.spice", "th23w2_1"),
        ("th23w2_1", "study/forms/study_th23w2_1_form14_ratio.spice", "study_th23w2_1_form14_ratio"),
        ("th23w2_1", "study/study_th23w2_1_centred.spice", "study_th23w2_1_centred"),
        ("th33_1", "cells/th33_1.spice", "th33_1"),
        ("th33_1", "study/study_th33_1_centred.spice", "study_th33_1_centred"),
    ]

    def test_every_reachable_state(self):
        for gate, netlist, subckt in self.CELLS:
            with self.subTest(cell=subckt):
                count, wrong = mismatches(GATES[gate], os.path.join(ROOT, netlist), subckt, self.folder.name)
                self.assertGreater(count, 0)
                self.assertEqual(wrong, [], "\n".join(wrong))

    def test_swapped_inputs_are_caught(self):
        with open(os.path.join(ROOT, "cells", "th23w2_1.spice")) as handle:
            text = handle.read()

        # swap the gate nets A and B of every device
        swapped = re.sub(r"(?m)^(X\w+\s+\S+\s+)([AB])\b", lambda match: match.group(1) + {"A": "B", "B": "A"}[match.group(2)], text)
        self.assertNotEqual(swapped, text)
        netlist = self.write("swapped.spice", swapped)

        _, wrong = mismatches(GATES["th23w2_1"], netlist, "th23w2_1", self.folder.name)
        self.assertNotEqual(wrong, [])


if __name__ == "__main__":
    unittest.main()
