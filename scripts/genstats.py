#!/usr/bin/env python3
"""Table of generation figures from build/gen/NAME.json, one row per cell."""

import json
import sys


def row(path):
    with open(path) as handle:
        record = json.load(handle)
    if "failed" in record:
        raise SystemExit(f"{path}: {record['cell']} failed: {record['failed']}")
    solves = [r for r in record["solves"] if "model" in r]
    places = [r for r in solves if "/place/" in r["model"]]
    first = [r for r in solves if "/route/" in r["model"] and not r["detail"].get("least")]
    largest = max(first, key=lambda r: r["vars"]) if first else {"vars": 0, "constraints": 0}
    return (f"{record['cell']:10} {record['sites']:5d} {len(places):6d} {len(solves):6d} "
            f"{largest['vars']:7d} {largest['constraints']:7d} {record['work']:8.3f} {record['seconds']:8.1f}")


def main(paths):
    if not paths:
        raise SystemExit("genstats.py: no generation records given")
    print(f"{'cell':10} {'sites':>5} {'places':>6} {'solves':>6} {'vars':>7} {'cons':>7} {'work':>8} {'seconds':>8}")
    for path in paths:
        print(row(path))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
