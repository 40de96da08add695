"""The VDD current of each block in power-down, from a run folder of the powerdown bench:
python3 benches/diagnosis/pd_blocks.py RUN_FOLDER SPICE_FOLDER. It writes pd_blocks.sp beside the bench's run.sp,
with each block's VDD pin on a 0 V source of its own, runs it with signoff's start-up file from SPICE_FOLDER, and
prints each block's current averaged over the bench's own window. A shunt of 1 Tohm on every node (about 10 nA in
all) keeps the nodes that power-down leaves floating from stopping the transient, which they did at fast_hot.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

# subcircuit, instance prefix, block name
BLOCKS = [
    ("quefold_analog", "xbias", "bias"),
    ("quefold_analog", "xarray", "preamp array"),
    ("quefold_analog", "xfold", "folders"),
    ("latch_array", "xm", "clock driver"),
    ("latch_array", "xamps", "fine amplifiers"),
    ("latch_array", "xfine", "fine latches"),
    ("latch_array", "xcoarse", "coarse latches"),
]
WINDOW = "from=3u to=4u"


def joined(text):
    """Lines with their continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_supplies(text):
    out, inside, used = [], None, set()
    for line in joined(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        elif words and words[0].lower() == ".ends":
            for subckt, prefix, _ in BLOCKS:
                if subckt == inside and prefix in used:
                    out.append(f"vsense_{prefix} VDD vdd_{prefix} 0")
            inside = None
        else:
            for subckt, prefix, _ in BLOCKS:
                if inside == subckt and words and words[0].lower().startswith(prefix) and "VDD" in words:
                    line = " ".join(f"vdd_{prefix}" if word == "VDD" else word for word in words)
                    used.add(prefix)
        out.append(line)
    missing = {prefix for _, prefix, _ in BLOCKS} - used
    if missing:
        raise SystemExit(f"pd_blocks: no instance found for {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder, spice = Path(argv[1]).resolve(), Path(argv[2]).resolve()
    deck = (folder / "run.sp").read_text()
    head, control = deck.split(".control", 1)
    paths = {"quefold_analog": "xdut.xanalog", "latch_array": "xdut.xlatches"}
    lines = ["save " + " ".join(f"i(v.{paths[subckt]}.vsense_{prefix})" for subckt, prefix, _ in BLOCKS) + " i(vdd)",
             "tran 1n 4u"]
    for subckt, prefix, _ in BLOCKS:
        lines.append(f"meas tran current_{prefix} avg i(v.{paths[subckt]}.vsense_{prefix}) {WINDOW}")
    lines.append(f"meas tran current_total avg i(vdd) {WINDOW}")
    text = split_supplies(head) + ".options rshunt=1e12\n.control\nset wr_singlescale\n" + "\n".join(lines) + "\n.endc\n.end\n"
    (folder / "pd_blocks.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "pd_blocks.sp"], cwd=folder, capture_output=True, text=True,
                         env=os.environ | {"SPICE_USERINIT_DIR": str(spice)})
    (folder / "pd_blocks.log").write_text(run.stdout + run.stderr)
    found = dict(re.findall(r"^current_(\w+)\s*=\s*(\S+)", run.stdout, re.M))
    names = [prefix for _, prefix, _ in BLOCKS] + ["total"]
    if run.returncode or set(names) - set(found):
        print(f"pd_blocks: ngspice failed or measured no current for {', '.join(sorted(set(names) - set(found)))}; "
              f"see {folder / 'pd_blocks.log'}", file=sys.stderr)
        return 1
    for _, prefix, name in BLOCKS + [(None, "total", "whole converter")]:
        sign = 1 if prefix == "total" else -1
        print(f"{name:16s} {-sign * float(found[prefix]) * 1e6:9.3f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
