"""Fit of the Verilog-A channel model from block runs, and its comparison with the transistor macro."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import ladder_sweep, linearity

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = ladder_sweep.SECTIONS
VREFH = ladder_sweep.VREFH
VREFL = ladder_sweep.VREFL
PAD_RESISTANCE = 10.0

# The 32 codes of the comparison: both ends, both sides of the carries into bits 6 and 7,
# and codes spread between them.
COMPARISON_CODES = (0, 1, 2, 7, 8, 15, 16, 31, 32, 47, 63, 64, 65, 85, 96, 111,
                    127, 128, 129, 143, 160, 170, 191, 192, 193, 207, 223, 231, 240, 247, 254, 255)


# LADDER NETWORK
@dataclass
class Ladder:
    r_term: float                      # two units at the LSB end
    ron_term: float                    # dummy switch to VREFL
    r_series: list                     # eight series units, n0-n1 to n7-n8
    r_leg: list                        # nine legs of two units
    ron_h: list                        # switch resistance to VREFH, by section
    ron_l: list                        # switch resistance to VREFL, by section

    def card(self):
        values = {"r_term": self.r_term, "ron_term": self.ron_term}
        for name in ("r_series", "r_leg", "ron_h", "ron_l"):
            values.update({f"{name}{k}": value for k, value in enumerate(getattr(self, name))})
        return values


NODE_NAMES = ("vrefh", "vrefl", "st") + tuple(f"n{k}" for k in range(SECTIONS)) + tuple(f"s{k}" for k in range(SECTIONS))
NODE = {name: index for index, name in enumerate(NODE_NAMES)}


def branches(word):
    """Branches of the network for one word: (parameter, index, node, node)."""
    listed = [("r_term", 0, "n0", "st"), ("ron_term", 0, "st", "vrefl")]
    listed += [("r_series", k, f"n{k}", f"n{k + 1}") for k in range(SECTIONS - 1)]
    listed += [("r_leg", k, f"n{k}", f"s{k}") for k in range(SECTIONS)]
    for k in range(SECTIONS):
        if word >> k & 1:
            listed.append(("ron_h", k, f"s{k}", "vrefh"))
        else:
            listed.append(("ron_l", k, f"s{k}", "vrefl"))
    return listed


def resistance(ladder, name, index):
    value = getattr(ladder, name)
    return value[index] if isinstance(value, list) else value


def solve_ladder(ladder, word, vrefh=VREFH, vrefl=VREFL, pad=PAD_RESISTANCE):
    """Node voltages of the network for one word, with the pads fed through their source resistance."""
    size = len(NODE_NAMES)
    matrix = np.zeros((size, size))
    current = np.zeros(size)
    for name, index, a, b in branches(word):
        g = 1 / resistance(ladder, name, index)
        i, j = NODE[a], NODE[b]
        matrix[i, i] += g
        matrix[j, j] += g
        matrix[i, j] -= g
        matrix[j, i] -= g
    for node, level in (("vrefh", vrefh), ("vrefl", vrefl)):
        matrix[NODE[node], NODE[node]] += 1 / pad
        current[NODE[node]] += level / pad
    return dict(zip(NODE_NAMES, np.linalg.solve(matrix, current)))


def ladder_output(ladder, word, **pads):
    return solve_ladder(ladder, word, **pads)[f"n{SECTIONS - 1}"]


PARAMETERS = [("r_term", 0), ("ron_term", 0)] + [("r_series", k) for k in range(SECTIONS - 1)] \
    + [("r_leg", k) for k in range(SECTIONS)] + [("ron_h", k) for k in range(SECTIONS)] + [("ron_l", k) for k in range(SECTIONS)]


def fit_ladder(nodes, currents):
    """Branch resistances from node voltages and pad currents, by least squares on Kirchhoff's current law.

    nodes maps a word to its node voltages (NODE_NAMES), currents maps it to the
    currents into the ladder at the VREFH pin and out of it at the VREFL pin.
    Every equation is linear in the branch conductances.
    """
    column = {parameter: index for index, parameter in enumerate(PARAMETERS)}
    rows, targets = [], []
    for word, voltage in nodes.items():
        equations = {name: np.zeros(len(PARAMETERS)) for name in NODE_NAMES}
        for name, index, a, b in branches(word):
            drop = voltage[a] - voltage[b]
            equations[a][column[(name, index)]] += drop
            equations[b][column[(name, index)]] -= drop
        refh, refl = currents[word]
        for name in NODE_NAMES:
            rows.append(equations[name])
            targets.append(refh if name == "vrefh" else -refl if name == "vrefl" else 0.0)
    matrix = np.array(rows)
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        missing = [f"{name}{index}" for (name, index), norm in zip(PARAMETERS, scale) if norm == 0]
        raise ValueError(f"the words do not exercise {', '.join(missing)}")
    solution, *_ = np.linalg.lstsq(matrix / scale, np.array(targets), rcond=None)
    conductance = solution / scale
    if np.any(conductance <= 0):
        bad = [f"{name}{index}" for (name, index), g in zip(PARAMETERS, conductance) if g <= 0]
        raise ValueError(f"the fit gives no positive resistance for {', '.join(bad)}")
    values = {}
    for (name, index), g in zip(PARAMETERS, conductance):
        values.setdefault(name, []).append(1 / g)
    return Ladder(r_term=values["r_term"][0], ron_term=values["ron_term"][0], r_series=values["r_series"],
                  r_leg=values["r_leg"], ron_h=values["ron_h"], ron_l=values["ron_l"])


def read_ladder_runs(folder):
    """Node voltages and pad currents of a ladder sweep, by word."""
    sweep = ladder_sweep.read_csv(Path(folder) / "ladder_sweep.csv")
    node_rows = ladder_sweep.read_csv(Path(folder) / "ladder_nodes.csv", ("word",) + ladder_sweep.NODES)
    nodes = {row[0]: dict(zip(ladder_sweep.NODES, row[1:])) for row in node_rows}
    currents = {word: (refh, refl) for word, _, refh, refl in sweep}
    outputs = {word: out for word, out, *_ in sweep}
    if set(nodes) != set(currents):
        raise ValueError(f"{folder}: the sweep and its node file hold different words")
    return nodes, currents, outputs


# BUFFER
@dataclass
class Buffer:
    a0: float                          # open-loop gain, OUT over the input difference
    fp1: float                         # Hz
    fp2: float                         # Hz
    fz: float                          # Hz
    vos: float                         # V, input offset on the IN side
    slew_rate: float                   # V/s
    i_source: float                    # A
    i_sink: float                      # A
    ratio: float                       # OUT over TAP
    r_divider: float                   # Ohm
    r_out: float = 100.0               # Ohm, the output stage ahead of its current limits

    def card(self):
        return {item.name: getattr(self, item.name) for item in fields(self)}


def closed_loop(buffer, level):
    """DC output of the buffer model for an input level, with the divider as its only DC load.

    The same equations as model/venbia.va at DC: the output stage sources up to
    i_source and sinks up to i_sink, and OUT is found by bisection.
    """
    def excess(out):
        tap = out / buffer.ratio
        first = buffer.a0 * (level - tap - buffer.vos)
        drive = (first - out) / buffer.r_out
        if drive > 0:
            supplied = buffer.i_source * math.tanh(drive / buffer.i_source)
        else:
            supplied = -buffer.i_sink * math.tanh(-drive / buffer.i_sink)
        return supplied - out / buffer.r_divider

    low, high = -1.0, 10.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_poles(frequency, gain):
    """DC gain, two poles and a zero from the open-loop response, by iterated linear least squares.

    gain(s) = a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), fitted as
    gain (1 + b1 s + b2 s^2) = c0 + c1 s, each equation weighted by the last
    denominator (Sanathanan and Koerner).
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 8 or frequency.size != gain.size or not np.all(np.isfinite(gain)):
        raise ValueError("too few or bad points for the pole fit")
    s = 2j * math.pi * frequency
    weight = np.ones_like(s)
    for _ in range(20):
        columns = np.stack([np.ones_like(s), s, -gain * s, -gain * s**2], axis=1) / weight[:, None]
        target = gain / weight
        stacked = np.concatenate([columns.real, columns.imag])
        scale = np.linalg.norm(stacked, axis=0)
        solution, *_ = np.linalg.lstsq(stacked / scale, np.concatenate([target.real, target.imag]), rcond=None)
        c0, c1, b1, b2 = solution / scale
        weight = 1 + b1 * s + b2 * s**2
    if not (c0 > 0 and b1 > 0 and b2 > 0 and b1**2 >= 4 * b2):
        raise ValueError("the response does not fit two real poles")
    root = math.sqrt(b1**2 - 4 * b2)
    tau_fast, tau_slow = (b1 - root) / 2, (b1 + root) / 2
    if c1 / c0 <= 0:
        raise ValueError("the fitted zero is not in the left half plane")
    return c0, 1 / (2 * math.pi * tau_slow), 1 / (2 * math.pi * tau_fast), 1 / (2 * math.pi * c1 / c0)


# BLOCK RUNS
def run_ngspice(deck_path, label):
    """Run a deck in its folder and return its log; a run that stops or falls back is an error."""
    deck_path = Path(deck_path)
    run = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, capture_output=True, text=True)
    log = run.stdout + run.stderr
    log_path = deck_path.with_suffix(".log")
    log_path.write_text(log)
    if run.returncode != 0:
        raise RuntimeError(f"{label}: ngspice exited with {run.returncode}, see {log_path}")
    try:
        ladder_sweep.check_log(log)
    except RuntimeError as error:
        raise RuntimeError(f"{label}: {error}, see {log_path}") from None
    return log


def printed(log, names, label):
    """Values that a deck printed as "name = value", each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"{label}: {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise RuntimeError(f"{label}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(values[name]):
            raise RuntimeError(f"{label}: {name} = {found[0]}")
    return values


BUFFER_LEVELS = (0.20, 0.775, 1.35)     # ladder output levels of the offset runs, V
FORCED = (("source_low", 1.35, 1.0), ("source_high", 1.35, 2.0), ("sink", 0.20, 2.0))   # input and forced OUT, V


def buffer_deck(header, netlist, vddh, vdd):
    """The buffer block with the bias and comparator around it, its divider on TAP and the SiPM on OUT."""
    lines = [f"Buffer block runs for the model",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'benches' / 'sipm.sp'}",
             "",
             "* KLU cannot add the matrix entries that .nodeset needs.",
             ".option sparse",
             "",
             "* SUPPLIES",
             f"Vvddh vddh_src 0 {vddh}",
             "Rvddh vddh_src vddh 0.5",
             f"Vvdd vdd_src 0 {vdd}",
             "Rvdd vdd_src vdd 0.5",
             "",
             "* LADDER OUTPUT",
             "* The source resistance is the ladder's own, about one unit, and the step",
             "* of the slew run starts at 1 us.",
             f"Vin in_src 0 dc {BUFFER_LEVELS[1]} pwl(0 {BUFFER_LEVELS[0]} 1u {BUFFER_LEVELS[0]} 1.01u {BUFFER_LEVELS[2]})",
             "Rin in_src in 20k",
             "XWLAD in 0 cparasitic c=50f",
             "",
             "* BIAS, BUFFER, SELECTOR AND COMPARATOR",
             "* The range lines sit as the RANGE shifter holds them in the standard range,",
             "* and the comparator is on, as during a search.",
             "Xbias vddh 0 vlim ibuf icmp bias",
             "Xbuf vddh 0 in fb tap out ibuf 0 vddh buffer",
             "XWTAP tap 0 cparasitic c=40f",
             "Xsel vddh 0 tap out sel 0 vddh range_select",
             "XWSEL sel 0 cparasitic c=80f",
             "Vloop fb sel dc 0 ac 1",
             "Xcmp vddh vdd 0 sel target cmp_clk cmp icmp vddh 0 comparator",
             "Vtarget target_src 0 0.8",
             "Rtarget target_src target 1k",
             "Rstrobe cmp_clk 0 200",
             "",
             "* LOAD",
             "* Rforce holds OUT at Vforce in the limit runs and is open otherwise; Rload",
             "* takes the SiPM off for the slew run.",
             "XWOUT out 0 cparasitic c=300f",
             "Rload out anode 1m",
             "Vsipm vbias 0 28",
             "Vfire fire 0 0",
             "Xsipm anode vbias fire sipm",
             "Vforce force 0 1",
             "Rforce force out 1e12",
             "",
             "* OPERATING POINT GUESS",
             f".nodeset v(xbias.vbn)=0.96 v(xbias.vbp)={vddh - 1.1} v(ibuf)={vddh - 0.9} v(icmp)={vddh - 1.11} v(vlim)={vddh - 1.09}",
             f"+ v(xbuf.first)=0.86 v(xbuf.zero)=0.86 v(xbuf.mirror)=0.85 v(xbuf.tail)={vddh - 1.3} v(out)=1.55 v(tap)=0.775",
             "",
             ".control",
             "set num_threads=1"]
    for index, level in enumerate(BUFFER_LEVELS):
        lines += [f"alter vin dc={level}",
                  "op",
                  f"let out{index} = v(out)",
                  f"let tap{index} = v(tap)",
                  f"let in{index} = v(in)",
                  f"print out{index} tap{index} in{index}",
                  "destroy all"]
    # The open-loop response is taken at the lowest level, where even a weak output
    # stage keeps the loop closed.
    lines += [f"alter vin dc={BUFFER_LEVELS[0]}",
              "ac dec 20 10 100meg",
              "let gain = -v(out)/v(fb)",
              "wrdata open_loop.txt real(gain) imag(gain)",
              "destroy all",
              "alter rforce 10"]
    for name, level, forced in FORCED:
        lines += [f"alter vin dc={level}",
                  f"alter vforce dc={forced}",
                  "op",
                  f"let {name}_a = (v(out) - v(force))/10",
                  f"print {name}_a",
                  "destroy all"]
    lines += ["alter rforce 1e12",
              f"alter vin dc={BUFFER_LEVELS[1]}",
              "alter rload 1e12",
              "tran 2n 4u",
              "meas tran low find v(out) at=0.99u",
              "meas tran high find v(out) at=3.99u",
              "let lower = low + 0.2*(high - low)",
              "let upper = low + 0.8*(high - low)",
              "meas tran t_lower when v(out)=lower rise=1",
              "meas tran t_upper when v(out)=upper rise=1",
              "let slew_v_per_s = (upper - lower)/(t_upper - t_lower)",
              "print slew_v_per_s",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def fit_buffer(log, open_loop, label="buffer"):
    """Buffer parameters from the printed operating points and slew, and the open-loop record."""
    names = [f"{kind}{index}" for index in range(len(BUFFER_LEVELS)) for kind in ("out", "tap", "in")]
    names += [f"{name}_a" for name, *_ in FORCED] + ["slew_v_per_s"]
    value = printed(log, names, label)

    record = np.loadtxt(open_loop, ndmin=2)
    if record.shape[1] != 4 or not np.all(np.isfinite(record)):
        raise ValueError(f"{open_loop}: expected frequency, real and imaginary columns")
    a0, fp1, fp2, fz = fit_poles(record[:, 0], record[:, 1] + 1j * record[:, 3])

    # Levels where the loop holds TAP on the input; the lowest must be one of them.
    regulated = [index for index in range(len(BUFFER_LEVELS))
                 if abs(value[f"in{index}"] - value[f"tap{index}"]) < 5e-3]
    if 0 not in regulated:
        raise ValueError(f"{label}: the loop does not hold TAP at the lowest input level")
    ratio = float(np.mean([value[f"out{k}"] / value[f"tap{k}"] for k in regulated]))
    vos = float(np.mean([value[f"in{k}"] - value[f"tap{k}"] - value[f"out{k}"] / a0 for k in regulated]))

    # The forced runs see the source limit less the divider current at two levels.
    (_, _, low), (_, _, high), (_, _, sink_level) = FORCED
    spread = value["source_low_a"] - value["source_high_a"]
    if not spread > 0:
        raise ValueError(f"{label}: the forced source current does not fall as OUT rises")
    r_divider = (high - low) / spread
    i_source = value["source_low_a"] + low / r_divider
    i_sink = -value["sink_a"] - sink_level / r_divider
    if not (i_source > 0 and i_sink > 0 and value["slew_v_per_s"] > 0):
        raise ValueError(f"{label}: output limits or slew rate that are not positive")
    return Buffer(a0=a0, fp1=fp1, fp2=fp2, fz=fz, vos=vos, slew_rate=value["slew_v_per_s"],
                  i_source=i_source, i_sink=i_sink, ratio=ratio, r_divider=r_divider)


# CHANNEL BENCH
# The model and the macro see the same bench: supplies and reference pads through their
# source resistance, code pins through 200 Ohm, the target pad at 0.8 V and the SiPM on OUT.
def bench_lines(vddh, vdd):
    return [f"Vvddh vddh_src 0 {vddh}",
            "Rvddh vddh_src vddh 0.5",
            f"Vvdd vdd_src 0 {vdd}",
            "Rvdd vdd_src vdd 0.5",
            f"Vrefh refh_src 0 {VREFH}",
            f"Rrefh refh_src vrefh {PAD_RESISTANCE:g}",
            f"Vrefl refl_src 0 {VREFL}",
            f"Rrefl refl_src vrefl {PAD_RESISTANCE:g}",
            "Vtarget target_src 0 0.8",
            "Rtarget target_src target 1k",
            "Rstrobe cmp_clk 0 200",
            "Vbias vbias 0 28",
            "Vfire fire 0 0",
            "Xsipm out vbias fire sipm"]


def model_card(ladder, buffer, **more):
    values = {**ladder.card(), **buffer.card(), **more}
    lines = [".model channel venbia"]
    lines += [f"+ {name}={float(value):.10g}" for name, value in values.items()]
    return "\n".join(lines)


def model_deck(osdi, card, codes, vddh, vdd, record):
    """Operating points of the model at each code."""
    lines = ["Venbia model at the comparison codes",
             ".control",
             f"pre_osdi {osdi}",
             ".endc",
             f".include {ROOT / 'benches' / 'sipm.sp'}",
             card,
             *bench_lines(vddh, vdd)]
    for bit in range(8):
        lines += [f"Vb{bit} s{bit} 0 {vdd * (codes[0] >> bit & 1)}", f"Rb{bit} s{bit} c{bit} 200"]
    lines += ["Rhalf half 0 200",
              "Ndut vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out channel",
              ".control",
              "set num_threads=1",
              "set appendwrite",
              "set wr_singlescale"]
    for code in codes:
        lines += [f"alter vb{bit} dc={vdd * (code >> bit & 1)}" for bit in range(8)]
        lines += ["op", f"let code = {code}", f"wrdata {record} code v(out)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


START = 12e-6          # the supplies are up and the first code settled, s
DWELL = 2e-6           # s a code
EDGE = 100e-12
SETTLED_V = 0.2e-3     # largest move of OUT over the last quarter of a dwell


def macro_deck(header, netlist, codes, record):
    """The transistor macro counting through the codes in one transient, one dwell a code."""
    def bit_source(bit):
        level = codes[0] >> bit & 1
        points = [f"0 {{{level}*vdd}}"]
        for index, code in enumerate(codes[1:], 1):
            new = code >> bit & 1
            if new != level:
                edge = START + index * DWELL
                points.append(f"{edge:.9g} {{{level}*vdd}} {edge + EDGE:.9g} {{{new}*vdd}}")
                level = new
        return "pwl(" + " ".join(points) + ")"

    lines = ["Venbia macro at the comparison codes",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'spice' / 'venbia.spice'}",
             f".include {ROOT / 'benches' / 'sipm.sp'}",
             f".include {ROOT / 'benches' / 'supplies.sp'}",
             "",
             "* The core supply comes up first, so every shifter powers up into its code.",
             "Xsupplies vddh vdd vrefh vrefl supplies rise=5u high_delay=5u",
             "Vtarget target_src 0 0.8",
             "Rtarget target_src target 1k",
             "Rstrobe cmp_clk 0 200",
             "Vbias vbias 0 28",
             "Vfire fire 0 0",
             "Xsipm out vbias fire sipm"]
    for bit in range(8):
        lines += [f"Vb{bit} s{bit} 0 {bit_source(bit)}", f"Rb{bit} s{bit} c{bit} 200"]
    lines += ["Rhalf half 0 200",
              "Rrange range 0 200",
              "Rcmp_en cmp_en 0 200",
              "Xdut vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out range cmp_en venbia",
              ".save v(out) v(xdut.xcore.tap)",
              "",
              "* The run starts from the true state, every macro node at zero and the SiPM",
              "* cathode at its bias. With the supplies at zero there is no operating point",
              "* at -40 C, and ngspice would fall back to a transient one.",
              ".ic v(xsipm.cathode)=28",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 50n {START + len(codes) * DWELL:.9g} uic",
              f"wrdata {record} v(out) v(xdut.xcore.tap)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def macro_levels(record, codes):
    """Settled OUT of each code of the count; a level still moving is an error."""
    times, out, _ = linearity.read_waveform(record)
    late = linearity.code_levels(times, out, codes, START, DWELL)
    early = linearity.code_levels(times, out, codes, START, DWELL, fraction=0.75 - linearity.READ_AHEAD)
    moving = max(abs(late[code] - early[code]) for code in codes)
    if moving > SETTLED_V:
        raise ValueError(f"{record}: OUT moves by {1e3 * moving:.3f} mV over the last quarter of a dwell")
    return late, moving


def read_model_record(path, codes):
    rows = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                _, code, out = (float(field) for field in fields)
            except ValueError:
                raise ValueError(f"{path}: line that does not parse: {line.strip()}") from None
            if code != int(code) or int(code) in rows or not math.isfinite(out):
                raise ValueError(f"{path}: bad or repeated code in: {line.strip()}")
            rows[int(code)] = out
    if sorted(rows) != sorted(codes):
        raise ValueError(f"{path}: {len(rows)} codes for {len(codes)}")
    return rows


def largest_error(model, macro):
    """Largest |model - macro| over the codes of both, and its code."""
    if set(model) != set(macro) or not model:
        raise ValueError("the model and the macro hold different codes")
    code = max(sorted(model), key=lambda code: abs(model[code] - macro[code]))
    return abs(model[code] - macro[code]), code


def transfer(levels, buffer):
    """OUT of each code from ladder levels through the buffer's DC equations."""
    return {code: closed_loop(buffer, level) for code, level in levels.items()}


# MAIN
def fit(out_dir, header, netlist, vddh, vdd, words):
    """Ladder sweep and buffer runs at this corner, and the fitted model."""
    ladder_dir = out_dir / "ladder"
    sweep = ladder_sweep.sweep(ladder_dir, words, header, netlist, vddh)
    levels = {word // 2: out for word, out, *_ in sweep if word % 2 == 0}

    buffer_dir = out_dir / "buffer"
    buffer_dir.mkdir(parents=True, exist_ok=True)
    deck_path = buffer_dir / "buffer.sp"
    deck_path.write_text(buffer_deck(header, netlist, vddh, vdd))
    log = run_ngspice(deck_path, "buffer runs")
    buffer = fit_buffer(log, buffer_dir / "open_loop.txt")
    return levels, buffer


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--transfer-only", action="store_true", help="print the 256-code transfer from the ladder sweep and the buffer fit, and compare nothing")
    args = parser.parse_args(argv)

    try:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        vddh, vdd = os.environ.get("SIGNOFF_VDDH"), os.environ.get("SIGNOFF_VDD")
        if not (args.out and header and netlist and vddh and vdd):
            raise RuntimeError("SIGNOFF_DIR (or --out), SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_VDDH must be set")
        out_dir = Path(args.out).resolve()
        header, netlist = Path(header).resolve(), Path(netlist).resolve()
        vddh, vdd = float(vddh), float(vdd)

        # The transfer needs the even words alone; the network fit needs HALF in both states.
        words = ladder_sweep.parse_words("even") if args.transfer_only else ladder_sweep.parse_words("all")
        levels, buffer = fit(out_dir, header, netlist, vddh, vdd, words)
        outputs = transfer(levels, buffer)
        dnl, smallest = linearity.linearity(outputs, linearity.count_steps(outputs))
        print(f"dnl_lsb = {dnl:.5f}")
        print(f"min_step_lsb = {smallest:.5f}")
        if args.transfer_only:
            return 0

        nodes, currents, ladder_outputs = read_ladder_runs(out_dir / "ladder")
        ladder = fit_ladder(nodes, currents)
        fit_error = max(abs(ladder_output(ladder, word) - out) for word, out in ladder_outputs.items())

        model_dir = out_dir / "model"
        model_dir.mkdir(parents=True, exist_ok=True)
        card = model_card(ladder, buffer)
        (model_dir / "channel.model").write_text(card + "\n")
        compiled = subprocess.run(["openvaf", str(ROOT / "model" / "venbia.va"), "-o", str(model_dir / "venbia.osdi")],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise RuntimeError(f"openvaf failed: {compiled.stdout}{compiled.stderr}")
        codes = list(COMPARISON_CODES)
        record = model_dir / "model_levels.txt"
        record.unlink(missing_ok=True)
        deck_path = model_dir / "model.sp"
        deck_path.write_text(model_deck(model_dir / "venbia.osdi", card, codes, vddh, vdd, record))
        run_ngspice(deck_path, "model runs")
        model = read_model_record(record, codes)

        macro_dir = out_dir / "macro"
        macro_dir.mkdir(parents=True, exist_ok=True)
        deck_path = macro_dir / "macro.sp"
        deck_path.write_text(macro_deck(header, netlist, codes, macro_dir / "macro.txt"))
        run_ngspice(deck_path, "macro count")
        macro, moving = macro_levels(macro_dir / "macro.txt", codes)

        error, worst = largest_error(model, macro)
        with open(out_dir / "comparison.csv", "w") as handle:
            handle.write("code,model_v,macro_v\n")
            for code in codes:
                handle.write(f"{code},{model[code]:.9f},{macro[code]:.9f}\n")
        print(f"ladder_fit_uv = {1e6 * fit_error:.2f}")
        print(f"macro_drift_uv = {1e6 * moving:.1f}")
        print(f"worst_code = {worst}")
        print(f"error_mv = {1e3 * error:.4f}")
    except (OSError, RuntimeError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
