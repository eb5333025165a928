"""Logic of the library cells, as the sizing study and the characteriser see it."""

import itertools
import re

from char.ngspice import MeasureError


class Gate:
    """A threshold gate: Z rises when the weighted inputs reach the threshold, falls when all are 0."""

    def __init__(self, inputs, weights, threshold, output="Z", inverting=False):
        self.inputs = inputs
        self.weights = dict(zip(inputs, weights))
        self.threshold = threshold
        self.output = output
        self.inverting = inverting

    def next(self, values, state):
        if self.inverting:
            return 1 - values[self.inputs[0]]
        if sum(self.weights[name] * values[name] for name in self.inputs) >= self.threshold:
            return 1
        if not any(values.values()):
            return 0
        return state

    def settled(self, values):
        """The state that a preset of all-0 or all-1 inputs leaves."""
        return self.next(values, 0)

    def vectors(self):
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def holds(self):
        """Whether some input vector keeps the state, which makes the cell sequential."""
        return any(self.next(values, 0) != self.next(values, 1) for values in self.vectors())

    def set_terms(self):
        """The least input sets whose weights reach the threshold."""
        found = []
        for size in range(1, len(self.inputs) + 1):
            for names in itertools.combinations(self.inputs, size):
                enough = sum(self.weights[name] for name in names) >= self.threshold
                if enough and not any(set(term) <= set(names) for term in found):
                    found.append(names)
        return found


def drive(cell):
    """The drive of a cell, the number its name ends in (inv_2 drives 2)."""
    match = re.fullmatch(r"\w+?_([1-9]\d*)", cell)
    if not match:
        raise MeasureError(f"{cell} has no drive suffix")
    return int(match.group(1))


GATES = {
    "inv_1": Gate(("A",), (1,), 1, output="Y", inverting=True),
    "inv_2": Gate(("A",), (1,), 1, output="Y", inverting=True),
    "buf_2": Gate(("A",), (1,), 1, output="X"),
    "th12_1": Gate(("A", "B"), (1, 1), 1),
    "th22_1": Gate(("A", "B"), (1, 1), 2),
    "th23w2_1": Gate(("A", "B", "C"), (2, 1, 1), 2),
    "th33_1": Gate(("A", "B", "C"), (1, 1, 1), 3),
}


class Transition:
    def __init__(self, pin, side, rising, state):
        self.pin = pin
        self.side = side
        self.rising = rising
        self.state = state

    def label(self):
        side = "".join(f"{name}{value}" for name, value in sorted(self.side.items()))
        return f"{self.pin}{'r' if self.rising else 'f'}" + (f"_{side}" if side else "")

    def describe(self):
        side = ", ".join(f"{name}={value}" for name, value in sorted(self.side.items()))
        return f"{self.pin} {'rising' if self.rising else 'falling'}" + (f" with {side}" if side else "")


def edges(gate):
    """(pin, side, rising, state, whether the output moves) of every input edge from every state the inputs can hold."""
    for pin in gate.inputs:
        others = [name for name in gate.inputs if name != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            for rising, state in itertools.product((True, False), (0, 1)):
                start = {**side, pin: 0 if rising else 1}
                end = {**side, pin: 1 if rising else 0}
                if gate.next(start, state) == state:
                    yield pin, side, rising, state, gate.next(end, state) != state


def transitions(gate):
    """Every input edge that decides the output, over the side states and starting states."""
    return [Transition(pin, side, rising, state) for pin, side, rising, state, moves in edges(gate)
            if moves and preset(gate, state) is not None]


def quiet_transitions(gate):
    """Every input edge that leaves the output where it is."""
    return [Transition(pin, side, rising, state) for pin, side, rising, state, moves in edges(gate) if not moves]


def path_to(gate, values, state):
    """The shortest run of single-input moves that reaches values holding state, from a vector that decides the output."""
    key = tuple(values[name] for name in gate.inputs)
    queue, seen = [], set()
    for start in gate.vectors():
        level = {gate.next(start, 0), gate.next(start, 1)}
        if len(level) == 1:
            node = (tuple(start.values()), level.pop())
            if node not in seen:
                seen.add(node)
                queue.append((node, [start]))
    while queue:
        (vector, level), path = queue.pop(0)
        if vector == key and level == state:
            return path
        for at, name in enumerate(gate.inputs):
            moved = dict(path[-1], **{name: 1 - vector[at]})
            node = (tuple(moved.values()), gate.next(moved, level))
            if node not in seen:
                seen.add(node)
                queue.append((node, path + [moved]))
    raise ValueError(f"no input run reaches {values} holding {state}")


def preset(gate, state):
    """All-0 or all-1 inputs that leave the output at state, or None."""
    for level in (0, 1):
        values = {name: level for name in gate.inputs}
        if gate.settled(values) == state:
            return level
    return None


# Liberty views

def literal(name, value):
    return name if value else f"!{name}"


def minterm(values):
    return "&".join(literal(name, value) for name, value in values.items())


def function(gate):
    """Liberty's function of the output, or of the state node of a sequential cell."""
    if gate.inverting:
        return f"!{gate.inputs[0]}"
    terms = [" & ".join(term) for term in gate.set_terms()]
    return " | ".join(f"({term})" if " " in term and len(terms) > 1 else term for term in terms)


def statetable(gate):
    """Rows of a statetable over the inputs and one state node, one row per input vector."""
    rows = []
    for values in gate.vectors():
        after = {gate.next(values, state) for state in (0, 1)}
        level = "N" if after == {0, 1} else "H" if after == {1} else "L"
        rows.append(" ".join("H" if value else "L" for value in values.values()) + f" : - : {level}")
    return rows


def arcs(gate):
    """[(pin, output rises, side states)], in input order, rising first."""
    found = []
    for pin in gate.inputs:
        for rises in (True, False):
            sides = [move.side for move in transitions(gate) if move.pin == pin and (move.rising != gate.inverting) == rises]
            if sides:
                found.append((pin, rises, sides))
    return found


def when(sides):
    """The condition that allows exactly these side states, or "" where there is no other input."""
    terms = [minterm(side) for side in sides if side]
    return " | ".join(terms)


def leakage_states(gate):
    """[(input values, output level)] of every state that the cell can hold."""
    found = []
    for values in gate.vectors():
        for level in sorted({gate.next(values, state) for state in (0, 1)}):
            found.append((values, level))
    return found


def leakage_when(gate, values, level):
    free = len({gate.next(values, state) for state in (0, 1)}) > 1
    return minterm(values) + (f"&{literal(gate.output, level)}" if free else "")
