#!/usr/bin/env python3
"""CPU time and peak memory of every ngspice run under a signoff output folder, by bench and corner.

Each deck ends with 'rusage time space', which prints ngspice's own analysis time and its largest
program size. Runs of one bench at one corner (temperatures and mismatch samples) are summed for
time and take the largest size.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)")
SIZE = re.compile(r"^Maximum ngspice program size =\s*([0-9.eE+-]+) MB")


def collect(root):
    costs = defaultdict(lambda: {"seconds": 0.0, "megabytes": 0.0, "runs": 0, "missing": 0})
    for log in sorted(Path(root).glob("spec/*/*/run.log")):
        bench, folder = log.parent.parent.name, log.parent.name
        corner = re.split(r"_(?:temp|vdd|sample)_", folder)[0]
        entry = costs[(bench, corner)]
        entry["runs"] += 1
        seconds = megabytes = None
        for line in log.read_text(errors="replace").splitlines():
            if (found := TIME.match(line.strip())):
                seconds = float(found.group(1))
            elif (found := SIZE.match(line.strip())):
                megabytes = float(found.group(1))
        if seconds is None or megabytes is None:
            entry["missing"] += 1
            continue
        entry["seconds"] += seconds
        entry["megabytes"] = max(entry["megabytes"], megabytes)
    return costs


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/agoram")
    costs = collect(root)
    if not costs:
        print(f"no ngspice runs under {root}/spec", file=sys.stderr)
        return 1
    print(f"| Bench | Corner | Runs | CPU minutes | Peak MB |")
    print("|---|---|---|---|---|")
    total = 0.0
    for (bench, corner), entry in sorted(costs.items()):
        note = f" ({entry['missing']} without figures)" if entry["missing"] else ""
        print(f"| {bench} | {corner} | {entry['runs']}{note} | {entry['seconds'] / 60:.1f} | {entry['megabytes']:.0f} |")
        total += entry["seconds"]
    print(f"\n{total / 60:.1f} CPU minutes of ngspice analysis under {root}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
