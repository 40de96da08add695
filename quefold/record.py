"""A record of a run made outside CI, as markdown, from the folder that `signoff sim --out` wrote.

    python3 -m quefold.record FOLDER TITLE COMMAND
"""

import csv
import datetime
import subprocess
import sys
from pathlib import Path

import numpy as np

SHOWN = 10


def commit():
    described = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if described.returncode != 0:
        raise SystemExit(f"error: record: git describe failed: {described.stderr.strip()}")
    return described.stdout.strip()


def pivot(values):
    """Rows by corner from values.csv, in the order first seen."""
    rows, corners, unit = {}, [], {}
    with open(values, newline="") as table:
        for line in csv.DictReader(table):
            if line["where"] not in corners:
                corners.append(line["where"])
            rows.setdefault(line["row"], {})[line["where"]] = line["value"]
            unit[line["row"]] = line["unit"]
    if not rows:
        raise SystemExit(f"error: record: {values} holds no row")
    lines = ["| row | unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for row, found in rows.items():
        lines.append(f"| {row} | {unit[row]} | " + " | ".join(found.get(corner, "") for corner in corners) + " |")
    return lines


def printed(folder, shown=SHOWN):
    """The 'name = value' lines of every post script's log under spec/BENCH/CORNER, a table for each bench. A
    bench with more than `shown` mismatch samples gets the mean and the sigma over its samples in their place."""
    lines = []
    for bench in sorted(path for path in (folder / "spec").iterdir() if path.is_dir()):
        logs = {corner.name: corner / "post.log" for corner in sorted(bench.iterdir()) if (corner / "post.log").is_file()}
        if not logs:
            continue
        values = {}
        for corner, log in logs.items():
            for line in log.read_text().splitlines():
                name, equals, value = line.partition(" = ")
                if equals and name.isidentifier():
                    values.setdefault(name, {})[corner] = value.strip()
        samples = [corner for corner in logs if "_sample_" in corner]
        if len(samples) > shown:
            corners = [corner for corner in logs if corner not in samples]
            heads = corners + [f"mean of {len(samples)} samples", f"sigma of {len(samples)} samples"]
            rows = []
            for name, found in values.items():
                drawn = np.array([float(found[corner]) for corner in samples if corner in found])
                summary = [f"{np.mean(drawn):.6g}", f"{np.std(drawn, ddof=1):.6g}"] if len(drawn) > 1 else ["", ""]
                rows.append(f"| {name} | " + " | ".join([found.get(corner, "") for corner in corners] + summary) + " |")
        else:
            heads = list(logs)
            rows = [f"| {name} | " + " | ".join(found.get(corner, "") for corner in heads) + " |"
                    for name, found in values.items()]
        lines += [f"\n### {bench.name}\n", "| figure | " + " | ".join(heads) + " |", "|---|" + "---|" * len(heads)]
        lines += rows
    return lines


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    folder, title, command = Path(argv[1]), argv[2], argv[3]
    summary, values = folder / "spec" / "table.md", folder / "spec" / "values.csv"
    for path in (summary, values):
        if not path.is_file():
            print(f"error: record: {path} is missing, so the run did not finish", file=sys.stderr)
            return 1
    day = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    print(f"# {title}\n")
    print(f"Written by `{command}` (quefold/record.py) on {day}, work tree at {commit()}. "
          "A commit name that ends in -dirty means that the tree held uncommitted changes.\n")
    print("## Worst case of each row\n")
    print(summary.read_text().strip() + "\n")
    print("## Each corner\n")
    print("\n".join(pivot(values)))
    figures = printed(folder)
    if figures:
        print("\n## Figures that the post scripts printed")
        print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
