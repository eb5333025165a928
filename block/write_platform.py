#!/usr/bin/env python3
"""The slate platform of the flow, written from the sky130hs platform and the library's own views."""

import argparse
import os
import re
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
# used as they lie in sky130hs
COPIED = ("make_tracks.tcl", "pdn.tcl", "setRC.tcl", "fastroute.tcl", "rcx_patterns.rules", "fill.json", "tapcell.tcl", "sky130hs.lyp")
WELLS = "LAYER nwell\n  TYPE MASTERSLICE ;\nEND nwell\n\nLAYER pwell\n  TYPE MASTERSLICE ;\nEND pwell\n\n"


class PlatformError(Exception):
    pass


def read(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PlatformError(f"no {what} at {path} ({error.strerror})")


def technology(source):
    """The sky130hs technology LEF with nwell and pwell, so that no reader drops the body pins."""
    text = read(os.path.join(source, "lef", "sky130_fd_sc_hs.tlef"), "sky130hs technology LEF")
    at = text.find("LAYER li1")
    if at < 0:
        raise PlatformError("the sky130hs technology LEF has no li1 layer")
    return text[:at] + WELLS + text[at:]


def merged(lefs):
    macros = []
    for path in lefs:
        name = os.path.basename(path).removesuffix(".lef")
        match = re.search(rf"(?ms)^MACRO {re.escape(name)}\s*$.*?^END {re.escape(name)}\s*$", read(path, f"LEF of {name}"))
        if not match:
            raise PlatformError(f"{path} holds no MACRO {name}")
        macros.append(match.group(0))
    return "\n\n".join(['VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;', *macros, "END LIBRARY"]) + "\n"


def klayout_technology(source, out):
    text = read(os.path.join(source, "sky130hs.lyt"), "sky130hs KLayout technology")
    text, paths = re.subn(r"<base-path>[^<]*</base-path>", f"<base-path>{out}/</base-path>", text)
    if paths != 1:
        raise PlatformError("the sky130hs KLayout technology has no base path")
    return text


def write(source, out, lefs, library, layouts):
    if not os.path.isdir(source):
        raise PlatformError(f"no sky130hs platform at {source}")
    files = {
        "slate.tlef": technology(source),
        "slate_merged.lef": merged(lefs),
        "slate.lyt": klayout_technology(source, out),
        "slate.map": read(os.path.join(HERE, "slate.map"), "layer map"),
        "config.mk": read(os.path.join(HERE, "platform.mk"), "platform configuration"),
        "slate__tt_025C_1v80.lib": read(library, "typical Liberty"),
    }
    copies = {name: os.path.join(source, name) for name in COPIED}
    for name, path in copies.items():
        if not os.path.exists(path):
            raise PlatformError(f"the sky130hs platform has no {name}")
    for path in layouts:
        if not os.path.exists(path):
            raise PlatformError(f"no GDS at {path}")

    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(os.path.join(out, "gds"))
    for name, text in files.items():
        with open(os.path.join(out, name), "w") as handle:
            handle.write(text)
    for name, path in copies.items():
        shutil.copy(path, os.path.join(out, name))
    for path in layouts:
        shutil.copy(path, os.path.join(out, "gds"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", default=os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "sky130hs"))
    parser.add_argument("--out", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    args = parser.parse_args()
    try:
        write(os.path.abspath(args.source), os.path.abspath(args.out), args.lef, args.lib, args.gds)
    except PlatformError as error:
        sys.exit(f"platform: {error}")


if __name__ == "__main__":
    main()
