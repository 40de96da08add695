"""Block decks of the model, run through the header and netlist that signoff gives a command bench.

    python3 -m quefold.spice DECK [--mismatch SEED]     one deck in $SIGNOFF_DIR, for trying a deck alone
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasurementError

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# ngspice falls back to a transient operating point when its own fails, which leaves latches metastable
FAILURE = re.compile(r"^\s*(error|fatal)\b|doAnalyses|Timestep too small|simulation\(s\) aborted|no such vector"
                     r"|singular matrix|\bmeas(ure)?\b.* failed|could not find|is not available|Transient op started",
                     re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def signoff_paths(environment=os.environ):
    """The run folder, header and netlist of this command run."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environment.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set; the model runs as a signoff command bench")
    folder, header, netlist = (Path(environment[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    return folder, header, netlist


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch switched on and the seed fixed."""
    text = Path(header).read_text()
    switched, found = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\d+", ".param MC_MM_SWITCH=1", text)
    if found != 1:
        raise MeasurementError(f"{header}: no single MC_MM_SWITCH parameter to switch on")
    switched, found = re.subn(r"(?im)^\.option\s+seed\s*=\s*\d+", f".option seed={int(seed)}", switched)
    if found != 1:
        raise MeasurementError(f"{header}: no single seed option to fix")
    return switched


def deck_text(deck, header, netlist, parameters=None):
    """The deck with the header, the netlist and `parameters` after its title line, and its own includes made
    absolute."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")) or not lines[0].strip():
        raise MeasurementError(f"{deck}: the first line must be the deck's title")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        body.append(line)
    given = [f".param {name}={value:.9g}" for name, value in (parameters or {}).items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *given, *body, ""])


def figures_of(log):
    """Every 'name = value' line of an ngspice log, the last value of a name kept."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def run(deck, folder, header, netlist, mismatch_seed=None, name=None, parameters=None):
    """Runs one deck in its own subfolder of `folder` (`name`, or the deck's) and returns that folder and the
    figures it printed. `parameters` (name: number) are set with .param.

    A non-zero exit, an error line in the log or an empty log fails.
    """
    deck = Path(deck)
    where = Path(folder) / (name or deck.stem)
    where.mkdir(parents=True, exist_ok=True)
    if mismatch_seed is not None:
        (where / "header.spice").write_text(mismatch_header(header, mismatch_seed))
        header = where / "header.spice"
    (where / ".spiceinit").write_text(SPICEINIT)
    (where / deck.name).write_text(deck_text(deck, Path(header).resolve(), Path(netlist).resolve(), parameters))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=where, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(where.resolve())})
    log = result.stdout + result.stderr
    (where / f"{deck.stem}.log").write_text(log)
    check_log(log, result.returncode, deck.name, where / f"{deck.stem}.log")
    return where, figures_of(log)


def check_log(log, status, deck, path):
    """Fails on a non-zero exit status, an empty log or a line that FAILURE matches, among them an operating
    point that ngspice could only find by its transient fall-back."""
    bad = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if not log.strip():
        bad.insert(0, "empty log")
    if status != 0 or bad:
        reason = bad[0] if bad else f"exit status {status}"
        raise MeasurementError(f"{deck}: {reason} (log in {path})")


def main(argv):
    if len(argv) not in (2, 4) or (len(argv) == 4 and argv[2] != "--mismatch"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        folder, header, netlist = signoff_paths()
        seed = int(argv[3]) if len(argv) == 4 else None
        name = Path(argv[1]).stem + (f"_seed{seed}" if seed is not None else "")
        where, figures = run(argv[1], folder, header, netlist, seed, name)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"tables in {where}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
