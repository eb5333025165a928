#!/usr/bin/env python3
"""Table of generation figures from build/gen/NAME.json, one row per cell."""

import json
import sys


def main(paths):
    print(f"{'cell':10} {'sites':>5} {'solves':>6} {'route vars':>10} {'work':>8} {'seconds':>8}")
    for path in paths:
        with open(path) as handle:
            record = json.load(handle)
        solves = [r for r in record["solves"] if "model" in r]
        routing = [r["vars"] for r in solves if "/route/" in r["model"]]
        largest = max(routing) if routing else 0
        print(f"{record['cell']:10} {record['sites']:5d} {len(solves):6d} {largest:10d} "
              f"{record['work']:8.3f} {record['seconds']:8.2f}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
