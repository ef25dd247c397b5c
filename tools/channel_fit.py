"""Fit of the Verilog-A model to one mismatch sample of the whole macro.

The kit draws each device's mismatch as the netlist is expanded, in the order
of the instances, so a sample is the same circuit only in decks that expand the
macro first and with the same subcircuit. Every deck here and the macro's trim
search in tools/trim.py therefore open with MACRO. The ladder network and the
buffer's offset and ratio come from a count through FIT_WORDS, and the
comparator's offset from steps of TARGET about TAP, both transients of the
macro from power-up; the buffer's poles and limits come from its block runs.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import ladder_sweep, model_fit

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = ladder_sweep.SECTIONS

MACRO = ("Xdut vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out range cmp_en sel sel "
         "venbia_open")

# Both ends, every bit alone and every bit cleared: every branch of the
# network in both switch states, and the carry into the top bit.
FIT_WORDS = sorted({0, 511} | {1 << k for k in range(SECTIONS)} | {511 ^ (1 << k) for k in range(SECTIONS)})
# The comparator bench reads the same offset within 20 uV at TAP 0.20 and 1.35 V in
# every sample, so one level stands for the range.
OFFSET_WORD = 256                      # code 128, TAP near 0.775 V
COUNT = [word for word in FIT_WORDS if word != OFFSET_WORD] + [OFFSET_WORD]

START = 12e-6                          # s, the supplies are up and the first word settled
DWELL = 2e-6                           # s a word
EDGE = 100e-12
SETTLED_V = 0.2e-3                     # largest move of OUT over the last quarter of a dwell

# The comparator's steps of TARGET about TAP, one strobe each
STEP = 0.1e-3                          # V
WINDOW = 2.0e-3                        # V each side
TRIAL = 1e-6                           # s a step, strobed from 0.25 to 0.75 us and read at 0.9 us
PROBES = ("out", "tap", "vlad", "refh", "refl") + ladder_sweep.NODES
# Standard range, comparator on, as during a search
MODE_PINS = ["Rrange range 0 200",
             "Vcmp_en cmp_en_src 0 {vdd}",
             "Rcmp_en cmp_en_src cmp_en 200"]
SIPM_LOAD = ["Vbias vbias 0 28",
             "Vfire fire 0 0",
             "Xsipm out vbias fire sipm"]


def pin_level(word, bit, vdd):
    """Level of a code pin source: bit 0 of the word is HALF, bits 1 to 8 are CODE0 to CODE7."""
    return vdd if word >> bit & 1 else 0.0


def opening(header, netlist, title):
    return [title,
            f".include {header}",
            f".include {netlist}",
            f".include {ROOT / 'spice' / 'venbia.spice'}",
            f".include {ROOT / 'benches' / 'sipm.sp'}",
            "",
            "* MACRO FIRST",
            MACRO,
            ""]


def supply_lines(vddh, vdd):
    """Supplies and reference pads from zero, the core first, so every shifter powers up into its code."""
    high = f"pwl(0 0 5.001u 0 10.001u {{level}})"
    return ["* SUPPLIES AND REFERENCE PADS",
            f"Vvdd vdd_src 0 pwl(0 0 1n 0 5.001u {vdd})",
            "Rvdd vdd_src vdd 0.5",
            "Cvdd vdd 0 1n",
            f"Vvddh vddh_src 0 {high.format(level=vddh)}",
            "Rvddh vddh_src vddh 0.5",
            "Cvddh vddh 0 1n",
            f"Vrefh refh_src 0 {high.format(level=ladder_sweep.VREFH)}",
            f"Rrefh refh_src vrefh {model_fit.PAD_RESISTANCE:g}",
            f"Vrefl refl_src 0 {high.format(level=ladder_sweep.VREFL)}",
            f"Rrefl refl_src vrefl {model_fit.PAD_RESISTANCE:g}",
            "",
            "* RANGE AND COMPARATOR ENABLE",
            *MODE_PINS,
            "",
            "* LOAD",
            *SIPM_LOAD,
            "",
            "* The run starts from the true state, every macro node at zero and the SiPM",
            "* cathode at its bias.",
            ".ic v(xsipm.cathode)=28",
            ""]


def pin_sources(words, vdd):
    """PWL sources through 200 Ohm on HALF and CODE, one word a dwell from START."""
    pins = ["half"] + [f"c{k}" for k in range(8)]
    lines = ["* CODE PINS"]
    for bit, pin in enumerate(pins):
        level = pin_level(words[0], bit, vdd)
        points = [f"0 {level}"]
        for index, word in enumerate(words[1:], 1):
            new = pin_level(word, bit, vdd)
            if new != level:
                edge = START + index * DWELL
                points.append(f"{edge:.9g} {level} {edge + EDGE:.9g} {new}")
                level = new
        lines += [f"Vp{bit} p{bit} 0 pwl({' '.join(points)})", f"Rp{bit} p{bit} {pin} 200"]
    return lines + [""]


def count_deck(header, netlist, vddh, vdd, record):
    """The macro counting through COUNT, one dwell a word, with the strobe held low."""
    vectors = ["v(out)", "v(xdut.tap)", "v(xdut.vlad)",
               f"(v(refh_src)-v(vrefh))/{model_fit.PAD_RESISTANCE:g}",
               f"(v(vrefl)-v(refl_src))/{model_fit.PAD_RESISTANCE:g}"]
    vectors += [f"v({node})" if node.startswith("vref") else f"v(xdut.xlad.{node})" for node in ladder_sweep.NODES]
    return "\n".join(opening(header, netlist, "Venbia channel fit, ladder and buffer")
                     + supply_lines(vddh, vdd)
                     + pin_sources(COUNT, vdd)
                     + ["* TARGET PAD AND STROBE",
                        f"Vtarget target_src 0 {ladder_sweep.VREFL}",
                        "Rtarget target_src target 1k",
                        "Ctarget target 0 2p",
                        "Vstrobe strobe 0 0",
                        "Xstrobe cmp_clk strobe vdd 0 sg13g2_buf_2",
                        "",
                        ".control",
                        "set num_threads=1",
                        "set wr_singlescale",
                        f"tran 50n {START + len(COUNT) * DWELL:.9g} uic",
                        f"wrdata {record} {' '.join(vectors)}",
                        ".endc",
                        ".end",
                        ""])


def steps():
    count = int(round(2 * WINDOW / STEP)) + 1
    return [-WINDOW + index * STEP for index in range(count)]


def comparator_deck(header, netlist, vddh, vdd, tap, record):
    """The macro at OFFSET_WORD with TARGET stepped about TAP and one strobe a step."""
    points = [f"0 {tap + steps()[0]:.9g}"]
    for index, step in enumerate(steps()[1:], 1):
        edge = START + index * TRIAL
        points.append(f"{edge:.9g} {tap + steps()[index - 1]:.9g} {edge + EDGE:.9g} {tap + step:.9g}")
    stop = START + len(steps()) * TRIAL
    return "\n".join(opening(header, netlist, "Venbia channel fit, comparator offset")
                     + supply_lines(vddh, vdd)
                     + pin_sources([OFFSET_WORD], vdd)
                     + ["* TARGET PAD AND STROBE",
                        f"Vtarget target_src 0 pwl({' '.join(points)})",
                        "Rtarget target_src target 1k",
                        "Ctarget target 0 2p",
                        f"Vstrobe strobe 0 pulse(0 {vdd} {START + 0.25 * TRIAL:.9g} 100p 100p {0.5 * TRIAL:.9g} {TRIAL:.9g})",
                        "Xstrobe cmp_clk strobe vdd 0 sg13g2_buf_2",
                        "",
                        "* Trapezoidal integration with Sparse 1.3: the comparator bench stops at a",
                        "* latch flip with gear, and with trap and KLU.",
                        ".option method=trap sparse",
                        "",
                        ".control",
                        "set num_threads=1",
                        "set wr_singlescale",
                        f"tran 50n {stop:.9g} 0 50n uic",
                        f"wrdata {record} v(cmp) v(vdd)",
                        ".endc",
                        ".end",
                        ""])


def read_columns(path, width):
    """A wrdata record of one scale and width - 1 vectors, time rising."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != width or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {width} finite columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return data


def count_rows(data):
    """Settled levels of every probe at the end of each dwell of the count, by word."""
    time = data[:, 0]
    if time[-1] < START + len(COUNT) * DWELL - 0.05 * DWELL:
        raise ValueError(f"the count stops at {1e6 * time[-1]:.2f} us")
    rows = {}
    for index, word in enumerate(COUNT):
        late = START + (index + 1) * DWELL - 0.01 * DWELL
        early = START + (index + 0.75) * DWELL
        levels = [float(np.interp(late, time, data[:, column])) for column in range(1, data.shape[1])]
        moving = abs(levels[0] - float(np.interp(early, time, data[:, 1])))
        if moving > SETTLED_V:
            raise ValueError(f"OUT moves by {1e3 * moving:.3f} mV over the last quarter of word {word}")
        rows[word] = dict(zip(PROBES, levels))
    return rows


def flip_step(data):
    """TARGET less TAP where CMP turns low, V: the middle between the last high and the first low decision."""
    time, cmp, vdd = data[:, 0], data[:, 1], data[:, 2]
    decisions = []
    for index in range(len(steps())):
        read = START + (index + 0.9) * TRIAL
        if read > time[-1]:
            raise ValueError(f"the comparator run stops at {1e6 * time[-1]:.2f} us")
        decisions.append(float(np.interp(read, time, cmp)) > 0.5 * float(np.interp(read, time, vdd)))
    changes = sum(1 for a, b in zip(decisions, decisions[1:]) if a != b)
    if not decisions[0] or decisions[-1]:
        raise ValueError(f"the comparator does not decide both ways within +-{1e3 * WINDOW:g} mV of TAP")
    if changes != 1:
        raise ValueError(f"the comparator decisions change {changes} times over the steps")
    first_low = decisions.index(False)
    return steps()[first_low] - 0.5 * STEP


def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    return model_fit.run_ngspice(deck_path, f"{name} run")


def sample_buffer(buffer, rows):
    """The block fit's buffer with this sample's offset and ratio, read from the macro's settled levels.

    The offset is taken on the IN side like the block fit's, vlad - tap - out/a0.
    """
    out = np.array([row["out"] for row in rows.values()])
    tap = np.array([row["tap"] for row in rows.values()])
    vlad = np.array([row["vlad"] for row in rows.values()])
    if np.any(np.abs(vlad - tap) > 5e-3):
        word = list(rows)[int(np.argmax(np.abs(vlad - tap)))]
        raise ValueError(f"the loop does not hold TAP on the ladder at word {word}")
    values = buffer.card()
    values["vos"] = float(np.mean(vlad - tap - out / buffer.a0))
    values["ratio"] = float(np.mean(out / tap))
    return model_fit.Buffer(**values)


def fit_channel(out_dir, header, netlist, vddh, vdd):
    """Fit the model to the sample of header; write channel.model in out_dir and return its figures."""
    out_dir = Path(out_dir)
    ladder_sweep.check_extracted(netlist)

    buffer_dir = out_dir / "buffer"
    buffer_dir.mkdir(parents=True, exist_ok=True)
    deck_path = buffer_dir / "buffer.sp"
    deck_path.write_text(model_fit.buffer_deck(header, netlist, vddh, vdd))
    block = model_fit.fit_buffer(model_fit.run_ngspice(deck_path, "buffer runs"), buffer_dir / "open_loop.txt")

    # LADDER AND BUFFER
    fit_dir = out_dir / "fit"
    record = (fit_dir / "count.txt").resolve()
    run_deck(fit_dir, "count", count_deck(header, netlist, vddh, vdd, record))
    rows = count_rows(read_columns(record, 1 + len(PROBES)))
    ladder_rows = {word: rows[word] for word in FIT_WORDS}
    nodes = {word: {node: row[node] for node in ladder_sweep.NODES} for word, row in ladder_rows.items()}
    currents = {word: (row["refh"], row["refl"]) for word, row in ladder_rows.items()}
    ladder = model_fit.fit_ladder(nodes, currents)
    fit_error = max(abs(model_fit.ladder_output(ladder, word) - row["vlad"]) for word, row in ladder_rows.items())
    buffer = sample_buffer(block, ladder_rows)

    # COMPARATOR
    tap = rows[OFFSET_WORD]["tap"]
    record = (fit_dir / "comparator.txt").resolve()
    run_deck(fit_dir, "comparator", comparator_deck(header, netlist, vddh, vdd, tap, record))
    cmp_vos = -flip_step(read_columns(record, 3))

    (out_dir / "channel.model").write_text(model_fit.model_card(ladder, buffer, cmp_vos=cmp_vos) + "\n")
    return {"ladder_fit_uv": 1e6 * fit_error, "buffer_vos_mv": 1e3 * buffer.vos,
            "ratio": buffer.ratio, "cmp_vos_mv": 1e3 * cmp_vos}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        vddh, vdd = os.environ.get("SIGNOFF_VDDH"), os.environ.get("SIGNOFF_VDD")
        if not (args.out and header and netlist and vddh and vdd):
            raise RuntimeError("SIGNOFF_DIR (or --out), SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_VDDH must be set")
        figures = fit_channel(Path(args.out).resolve(), Path(header).resolve(), Path(netlist).resolve(),
                              float(vddh), float(vdd))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    except (OSError, RuntimeError, ValueError, np.linalg.LinAlgError) as error:
        print(f"channel_fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
