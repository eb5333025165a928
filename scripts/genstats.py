#!/usr/bin/env python3
"""Table of generation figures from build/gen/NAME.json, one row per cell."""

import json
import sys

HEADER = (f"{'cell':24} {'sites':>5} {'bound':>5} {'places':>6} {'solves':>6} {'vars':>7} {'cons':>7} "
          f"{'work':>8} {'largest':>7} {'seconds':>8}")


def largest_share(solves):
    """The solve that came nearest its own limit, as a share of that limit."""
    return max(r["work"] / r["limit"] for r in solves)


def row(path):
    """A cell's row, or None and the reason where its build failed."""
    with open(path) as handle:
        record = json.load(handle)
    solves = [r for r in record["solves"] if "model" in r]
    if "failed" in record:
        return None, f"{record['cell']} failed: {record['failed']}"
    places = [r for r in solves if "/place/" in r["model"]]
    first = [r for r in solves if "/route/" in r["model"] and not r["detail"].get("least")]
    largest = max(first, key=lambda r: r["vars"]) if first else {"vars": 0, "constraints": 0}
    # tap and fill cells are drawn with no solve, so they have no bound
    if solves and record.get("bound") is None:
        raise SystemExit(f"{path}: {record['cell']} was placed but its record gives no bound")
    bound = str(record["bound"]) if solves else "-"
    share = f"{100 * largest_share(solves):.1f}%" if solves else "-"
    return (f"{record['cell']:24} {record['sites']:5d} {bound:>5} {len(places):6d} {len(solves):6d} "
            f"{largest['vars']:7d} {largest['constraints']:7d} {record['work']:8.3f} "
            f"{share:>7} {record['seconds']:8.1f}"), None


def main(paths):
    if not paths:
        raise SystemExit("genstats.py: no generation records given")
    print(HEADER)
    failures = []
    for path in paths:
        line, failure = row(path)
        if failure:
            failures.append(failure)
            print(f"{failure.split()[0]:24} failed")
        else:
            print(line)
    if failures:
        raise SystemExit("\n".join(failures))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
