"""ngspice runs in their own folder, one thread each."""

import math
import os
import re
import subprocess

import numpy


class MeasureError(Exception):
    pass


def run_deck(folder, name, header, netlists, body, title="sizing bench"):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(f"* {title}: {name}\n")
        handle.write(header)
        for netlist in netlists:
            handle.write(f'.include "{netlist}"\n')
        handle.write("\n".join(body) + "\n.end\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
    done = subprocess.run(
        ["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
        env={**os.environ, "SPICE_USERINIT_DIR": folder, "OMP_NUM_THREADS": "1"},
    )
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    errors = [
        line for line in log.splitlines()
        if (re.match(r"\s*(Error|ERROR|Fatal)\b", line) and not re.match(r"\s*Error: measure\b", line)) or "simulation(s) aborted" in line
    ]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {name}: {(errors or ['exit ' + str(done.returncode)])[0].strip()}")
    return log


def ports(netlist_text, subckt):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(subckt)}\s+(.*)$", netlist_text)
    if not match:
        raise MeasureError(f"no subcircuit {subckt} in the netlists")
    return match.group(1).split()


def read_columns(path, count):
    """A wrdata file as count columns after the time; any other line is an error."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if not words:
                    continue
                try:
                    row = [float(word) for word in words]
                except ValueError:
                    row = []
                if len(row) != count + 1 or not all(map(numpy.isfinite, row)):
                    raise MeasureError(f"{os.path.basename(path)} line {number} is not {count + 1} numbers: {line.strip()[:60]}")
                rows.append(row)
    except OSError as error:
        raise MeasureError(f"cannot read {os.path.basename(path)} ({error.strerror})")
    if len(rows) < 2:
        raise MeasureError(f"{os.path.basename(path)} holds no waveform")
    return numpy.array(rows).T


def printed(text, names):
    """The values printed as 'name = number' under each of names."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{name} is printed as {word!r}, not a number")
        if not math.isfinite(value):
            raise MeasureError(f"{name} is printed as {word!r}")
        if name in found and found[name] != value:
            raise MeasureError(f"{name} is printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no line 'NAME = number' for {', '.join(missing)}")
    return found
