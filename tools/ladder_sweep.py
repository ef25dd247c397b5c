"""Operating points of the extracted ladder alone, one for each nine-bit word.

Bit 0 of a word is HALF and bits 1 to 8 are CODE[0] to CODE[7]. Every switch
gate is driven from a bench source at a rail through 1 kOhm, and the reference
pads from 1.35 V and 0.20 V through 10 Ohm, as in the macro's benches.
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import linearity

SECTIONS = 9
WORDS = 2**SECTIONS
VREFH = 1.35
VREFL = 0.20
COLUMNS = ("word", "out_v", "refh_a", "refl_a")
NODES = ("vrefh", "vrefl", "st") + tuple(f"n{k}" for k in range(SECTIONS)) + tuple(f"s{k}" for k in range(SECTIONS))

# ngspice notes that mark an operating point that is not a converged DC solution. A
# singular matrix or an iteration limit on the way is not one of them when gmin or
# source stepping then completes.
FALLBACK = re.compile(r"transient op|timestep too small|simulation\(s\)? aborted|^\s*error\b",
                      re.IGNORECASE | re.MULTILINE)


def parse_words(text):
    """Words from "even", "odd", "all", or a list of numbers and ranges such as "0-63,128,255"."""
    named = {"all": range(WORDS), "even": range(0, WORDS, 2), "odd": range(1, WORDS, 2)}
    if text in named:
        return list(named[text])
    words = []
    for part in text.split(","):
        match = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", part)
        if not match:
            raise ValueError(f"not a word or range: {part!r}")
        first = int(match.group(1))
        last = int(match.group(2)) if match.group(2) is not None else first
        if last < first or last >= WORDS:
            raise ValueError(f"words must lie in 0 to {WORDS - 1}, rising: {part!r}")
        words.extend(range(first, last + 1))
    if len(set(words)) != len(words):
        raise ValueError(f"a word is given twice in {text!r}")
    return words


def code_word(code, half=0):
    """The nine-bit word of an eight-bit code and the HALF bit."""
    return 2 * code + half


def gate_levels(word, vddh):
    """Levels of the H, HB and L gate sources of every section for one word."""
    levels = {}
    for section in range(SECTIONS):
        bit = word >> section & 1
        levels[f"vh{section}"] = vddh if bit else 0.0
        levels[f"vhb{section}"] = 0.0 if bit else vddh
        levels[f"vl{section}"] = 0.0 if bit else vddh
    return levels


def check_extracted(netlist):
    """The ladder of a cells netlist must be the extracted one, since the macro's benches simulate that."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+ladder\b", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ValueError(f"{netlist}: no ladder subcircuit")
    before = text[:match.start()]
    block = before[before.lower().rfind(".ends") + 1:]
    if not re.search(r"^\*.*\bladder\b.*\bextracted\b", block, re.IGNORECASE | re.MULTILINE):
        raise ValueError(f"{netlist}: the ladder is not the extracted netlist")


def deck(header, netlist, words, vddh, record):
    """An ngspice deck that takes one operating point for each word and appends word, out, pad currents and nodes to record."""
    lines = ["Ladder alone, one operating point a word",
             f".include {header}",
             f".include {netlist}",
             "",
             "* SUPPLY AND REFERENCE PADS",
             f"Vvddh vddh_src 0 {vddh}",
             "Rvddh vddh_src vddh 0.5",
             f"Vrefh refh_src 0 {VREFH}",
             "Rrefh refh_src vrefh 10",
             f"Vrefl refl_src 0 {VREFL}",
             "Rrefl refl_src vrefl 10",
             "",
             "* GATE DRIVE"]
    first = gate_levels(words[0], vddh)
    for section in range(SECTIONS):
        for name in ("h", "hb", "l"):
            lines.append(f"V{name}{section} {name}s{section} 0 {first[f'v{name}{section}']}")
            lines.append(f"R{name}{section} {name}s{section} {name}{section} 1k")
    gates = " ".join(f"h{k} hb{k} l{k}" for k in range(SECTIONS))
    lines += ["",
              "* LADDER",
              f"Xdut vddh 0 vrefh vrefl out {gates} ladder",
              "",
              ".control",
              "set num_threads=1",
              "set appendwrite",
              "set wr_singlescale"]
    probes = " ".join(f"v({node})" if node.startswith("vref") else f"v(xdut.{node})" for node in NODES)
    previous = None
    for word in words:
        levels = gate_levels(word, vddh)
        if previous is not None:
            lines += [f"alter {name} dc={value}" for name, value in levels.items() if previous[name] != value]
        lines += ["op",
                  f"let word = {word}",
                  "let refh = -i(vrefh)",
                  "let refl = i(vrefl)",
                  f"wrdata {record} word v(out) refh refl {probes}",
                  "destroy all"]
        previous = levels
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_log(text):
    match = FALLBACK.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise RuntimeError(f"ngspice did not converge: {line.strip()}")


def read_record(path, words):
    """Rows of word, out, VREFH current, VREFL current and the node voltages, one for each word in order."""
    rows = []
    width = 1 + len(COLUMNS) + len(NODES)
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            # wrdata puts the plot's scale first
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}: line that does not parse: {line.strip()}") from None
            if len(values) != width or not all(map(math.isfinite, values)):
                raise ValueError(f"{path}: expected {width} finite columns in: {line.strip()}")
            word = values[1]
            if word != int(word):
                raise ValueError(f"{path}: no such word: {fields[1]}")
            rows.append((int(word), *values[2:]))
    got = [row[0] for row in rows]
    if got != list(words):
        missing = sorted(set(words) - set(got))
        raise ValueError(f"{path}: {len(got)} operating points for {len(words)} words"
                         + (f", first missing {missing[0]}" if missing else ", out of order or repeated"))
    return rows


def write_csv(path, rows, columns=COLUMNS):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for word, *values in rows:
            writer.writerow((word, *(f"{value:.12e}" for value in values)))


def read_csv(path, columns=COLUMNS):
    """Rows of a sweep file (word first), checked for its columns and values."""
    rows = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != tuple(columns):
            raise ValueError(f"{path}: expected the columns {','.join(columns)}")
        for fields in reader:
            if not fields:
                continue
            try:
                if len(fields) != len(columns):
                    raise ValueError
                word = int(fields[0])
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise ValueError(f"{path}: line that does not parse: {','.join(fields)}") from None
            if not 0 <= word < WORDS or not all(map(math.isfinite, values)):
                raise ValueError(f"{path}: bad word or value in: {','.join(fields)}")
            rows.append((word, *values))
    if not rows:
        raise ValueError(f"{path}: no operating points")
    if len({row[0] for row in rows}) != len(rows):
        raise ValueError(f"{path}: a word is given twice")
    return rows


def sweep(out_dir, words, header=None, netlist=None, vddh=None):
    """Run the operating points in out_dir, write ladder_sweep.csv and ladder_nodes.csv there, and return the former's rows."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    vddh = vddh if vddh is not None else os.environ.get("SIGNOFF_VDDH")
    if not header or not netlist or vddh is None:
        raise RuntimeError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDDH must be set")
    vddh = float(vddh)
    check_extracted(netlist)

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    record = out_dir / "ladder_sweep.txt"
    record.unlink(missing_ok=True)
    deck_path = out_dir / "ladder_sweep.sp"
    deck_path.write_text(deck(Path(header).resolve(), Path(netlist).resolve(), words, vddh, record.resolve()))

    run = subprocess.run(["ngspice", "-b", deck_path.name], cwd=out_dir, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (out_dir / "ladder_sweep.log").write_text(log)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice exited with {run.returncode}, see {out_dir / 'ladder_sweep.log'}")
    check_log(log)
    if not record.exists():
        raise RuntimeError(f"ngspice wrote no record, see {out_dir / 'ladder_sweep.log'}")
    rows = read_record(record, words)
    write_csv(out_dir / "ladder_sweep.csv", [row[:len(COLUMNS)] for row in rows])
    write_csv(out_dir / "ladder_nodes.csv", [(row[0], *row[len(COLUMNS):]) for row in rows], ("word",) + NODES)
    return [row[:len(COLUMNS)] for row in rows]


def transfer_linearity(rows):
    """DNL and smallest step of the 256 codes with HALF low, in LSB of the line through codes 0 and 255."""
    levels = {word // 2: out for word, out, *_ in rows if word % 2 == 0}
    return linearity.linearity(levels, linearity.count_steps(levels))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for the deck, its log and ladder_sweep.csv")
    parser.add_argument("--words", default="all", help="all, even, odd, or numbers and ranges such as 0-63,255")
    parser.add_argument("--linearity", action="store_true", help="print dnl_lsb and min_step_lsb of the 256 codes with HALF low")
    args = parser.parse_args(argv)

    try:
        words = parse_words(args.words)
        rows = sweep(args.out, words)
        if args.linearity:
            dnl, smallest = transfer_linearity(rows)
            print(f"dnl_lsb = {dnl:.5f}")
            print(f"min_step_lsb = {smallest:.5f}")
    except (OSError, RuntimeError, ValueError) as error:
        print(f"ladder_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
