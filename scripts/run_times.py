"""Wall time of every bench run in a signoff build folder, as a Markdown table.

Usage: python3 -m scripts.run_times build/signoff/filadder/spec
Each run is one ngspice thread or one command bench; its time is taken from its files:
the deck written at the start and the log closed at the end.
"""

import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    start = min(path.stat().st_mtime for path in folder.glob("*.cmd"))
    logs = [path for name in ("run.log", "command.log") for path in folder.glob(name)]
    if not logs:
        raise ValueError(f"{folder} has no log")
    return max(path.stat().st_mtime for path in logs) - start


def main(spec):
    table = defaultdict(dict)
    for bench in sorted(Path(spec).iterdir()):
        if not bench.is_dir():
            continue
        for run in sorted(bench.iterdir()):
            if not list(run.glob("*.cmd")):
                continue
            corner = run.name.split("_sample_")[0]
            table[bench.name].setdefault(corner, []).append(run_seconds(run))
    corners = ["tt", "slow", "fast"]
    print("| Bench | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for bench, runs in table.items():
        cells = []
        for corner in corners:
            times = runs.get(corner)
            if not times:
                cells.append("not run")
            elif len(times) == 1:
                cells.append(f"{times[0] / 60:.1f} min")
            else:
                cells.append(f"{len(times)} runs, {sum(times) / 60:.1f} min in all, longest {max(times) / 60:.1f}")
        print(f"| {bench} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
