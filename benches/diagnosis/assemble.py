"""Writes a run folder for a deck at one seed, as signoff's own sample runs are written, so that a single draw
can be run by hand: python3 benches/diagnosis/assemble.py DECK FOLDER SEED [--quiet CELL ...]. Seed 0 is the
nominal run. The header and the leaf cells come from a run folder of the sndr bench at slow_cold, which
`signoff sim signoff/quefold.toml sndr --corner slow_cold --samples 0 --out build/diag/gen` writes. Devices of
the quiet cells get mult=1e4, which the kit's models use only to scale mismatch, by 1/100 here, while every
instance still draws its numbers, so the other blocks keep their own draws. mult=1e12 stopped the converter's
transient with a time step too small. A deck that places quefold as the sndr bench does draws the same
numbers at the same seed."""
import argparse
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HEADER = ROOT / "build/diag/gen/spec/sndr/slow_cold"
LEAF_CELLS = {"preamp_array", "preamp", "folder", "interp_ring", "ladder", "bias", "fine_amp", "latch_driver", "latch",
              "latch4"}
QUIET = " mult=1e4"


def quieten(text, cells):
    out, inside = [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        elif words and words[0].lower() == ".ends":
            inside = None
        elif inside in cells and words and words[0][0] in "xX" and "sky130_fd_pr__" in line:
            code, mark, note = line.partition(" $ ")
            line = code + QUIET + mark + note
        out.append(line)
    return "\n".join(out) + "\n"


def inline(path, seen):
    out = []
    for line in path.read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if found:
            target = (path.parent / found.group(1)).resolve()
            if target.stem in LEAF_CELLS or target in seen:
                continue
            seen.add(target)
            out.append(inline(target, seen))
        else:
            out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", type=Path)
    parser.add_argument("folder", type=Path)
    parser.add_argument("seed", type=int)
    parser.add_argument("--quiet", nargs="*", default=[])
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)

    header = []
    for line in (HEADER / "run.sp").read_text().splitlines():
        if line.strip() == ".include cells.spice":
            break
        if args.seed > 0:
            line = line.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
            line = re.sub(r"^\.option seed=\d+", f".option seed={args.seed}", line)
        header.append(line)
    quiet = set(args.quiet)
    (args.folder / "cells.spice").write_text(quieten((HEADER / "cells.spice").read_text(), quiet))

    deck = args.deck.read_text().splitlines()
    title, body = deck[0], inline(args.deck.resolve(), set()).split("\n", 1)[1]
    text = "\n".join(header[1:]) + "\n.include cells.spice\n" + quieten(body, quiet)
    (args.folder / "run.sp").write_text(f"* {title}\n" + text)


if __name__ == "__main__":
    main()
