"""Datasheet plots from fresh sign-off simulations, written as small PNG files into doc/plots."""

import argparse
import math
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import ladder_sweep, linearity, model_fit

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/venbia.toml"
RUNS = Path("build/plots")
PLOTS = Path("doc/plots")
CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SIZE = (6, 3.5)                        # inches
DPI = 100
LSB = (2.69 - 0.40) / 255              # V at OUT
CODES = linearity.CODES

# SETTLING BENCH
SETTLING_CODES = (0, 128, 255)
SETTLED_WINDOW = (29.5e-6, 29.9e-6)    # s, where the deck reads the final level
BAND = 1e-3                            # V

# LOOP BENCH
LOOP_CODES = (0, 255)

# TRIM SEARCH
# Each trial word is held for two periods of the 250 kHz search clock, and so is
# the empty word K = 0 ahead of the first trial.
TRIAL = 8e-6                           # s
BITS = 9
READ_AT = 0.75                         # fraction of a trial at which its level is read


# RECORDS
def read_wrdata(path, vectors):
    """Scale and vectors of a wrdata file without a header, each vector with its own copy of the scale."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * vectors:
        raise ValueError(f"{path}: expected {2 * vectors} columns and at least two rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value that is not finite")
    scale = data[:, 0]
    if any(not np.array_equal(data[:, 2 * k], scale) for k in range(1, vectors)):
        raise ValueError(f"{path}: the scale columns differ")
    if not np.all(np.diff(scale) > 0):
        raise ValueError(f"{path}: the scale does not rise")
    return scale, [data[:, 2 * k + 1] for k in range(vectors)]


def printed(path, name):
    """Every value that a run printed as "name = number", in order."""
    values = []
    for text in re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)(?:\s|$)", Path(path).read_text(), re.MULTILINE):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} = {text} is not a number")
        values.append(value)
    if not values:
        raise ValueError(f"{path}: {name} is not printed")
    return values


def printed_once(path, name):
    values = printed(path, name)
    if len(values) != 1:
        raise ValueError(f"{path}: {name} printed {len(values)} times")
    return values[0]


def printed_first_pass(path, name):
    """A figure of the standard range, which a two-pass deck prints before the fine range's."""
    values = printed(path, name)
    if len(values) not in (1, 2):
        raise ValueError(f"{path}: {name} printed {len(values)} times")
    return values[0]


def agree(label, computed, expected, tolerance):
    """A figure that this script measures must match the one that the run printed."""
    if not abs(computed - expected) <= tolerance:
        raise ValueError(f"{label}: {computed:.6g} here, {expected:.6g} printed by the run")


def netlist_kind(folder):
    text = (Path(folder) / "cells.spice").read_text()
    if re.search(r"^\*\s*ladder, extracted", text, re.MULTILINE):
        return "schematic, extracted ladder"
    return "schematic"


# MEASUREMENTS
def dnl_of(levels, steps):
    """DNL of every step in LSB of the line through codes 0 and 255; entry k is the step into code k + 1."""
    if len(steps) != CODES - 1:
        raise ValueError(f"{len(steps)} steps, expected {CODES - 1}")
    lsb = (levels[CODES - 1] - levels[0]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError("output does not rise from code 0 to code 255")
    return np.asarray(steps, dtype=float) / lsb - 1


def time_average(time, values, start, stop):
    """Mean of a piecewise-linear record from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"{start:g} to {stop:g} s is not inside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(points, time, values)
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(points)) / (stop - start))


def last_crossing(time, values, level, band):
    """Last time at which |values - level| crosses band; the record must end inside the band."""
    excess = np.abs(values - level) - band
    if excess[-1] > 0:
        raise ValueError("the record ends outside the band")
    crossing = np.flatnonzero((excess[:-1] > 0) != (excess[1:] > 0))
    if crossing.size == 0:
        raise ValueError("the record never leaves the band")
    index = crossing[-1]
    fraction = excess[index] / (excess[index] - excess[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def crossover(frequency, gain_db, phase_deg):
    """Frequency and phase where the loop gain first falls through 0 dB, interpolated linearly in frequency."""
    falling = np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))
    if falling.size == 0:
        raise ValueError("the loop gain never falls through 0 dB")
    index = falling[0]
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    at = frequency[index] + fraction * (frequency[index + 1] - frequency[index])
    phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
    return float(at), float(phase)


def rising_edges(time, values):
    """Times at which a logic signal rises through half its swing."""
    threshold = (np.max(values) + np.min(values)) / 2
    if not np.max(values) - np.min(values) > 0:
        return []
    edges = np.flatnonzero((values[:-1] < threshold) & (values[1:] >= threshold))
    return [float(time[k] + (threshold - values[k]) / (values[k + 1] - values[k]) * (time[k + 1] - time[k]))
            for k in edges]


def search_words(time, out, done):
    """Replay of every trim search in a record, from the direction of OUT after each trial.

    A trial that keeps its bit is followed by a higher word and one that clears
    it by a lower word, so the next level gives the decision without the
    comparator. Returns (start, word) steps, the word as CODE * 2 + HALF.
    """
    ends = rising_edges(time, done)
    if not ends:
        raise ValueError("done never rises, so no search ended in the record")
    steps = [(float(time[0]), 0)]
    for end in ends:
        first = end - BITS * TRIAL
        if first - TRIAL < steps[-1][0] or end + READ_AT * TRIAL > time[-1]:
            raise ValueError(f"the search that ends at {end * 1e6:.1f} us is not whole in the record")
        steps.append((first - TRIAL, 0))
        word = 1 << (BITS - 1)
        for trial in range(BITS):
            start = first + trial * TRIAL
            steps.append((start, word))
            level = np.interp(start + READ_AT * TRIAL, time, out)
            following = np.interp(start + (1 + READ_AT) * TRIAL, time, out)
            if abs(following - level) < LSB / 8:
                raise ValueError(f"OUT does not step after the trial at {start * 1e6:.1f} us")
            bit = 1 << (BITS - 1 - trial)
            kept = word if following > level else word & ~bit
            word = kept | bit >> 1
        # The hold rounds the nine-bit word to a code with HALF low.
        steps.append((end, 2 * min((kept + 1) >> 1, CODES - 1)))
    return steps


# SIMULATION
def simulate(args, name, benches, options):
    """One signoff sim into RUNS/NAME; its printed summary goes next to that folder, which signoff empties first."""
    out = args.runs / name
    if args.reuse:
        if not (ROOT / out).is_dir():
            raise RuntimeError(f"no run folder {out} to reuse")
        return ROOT / out / "spec"
    command = ["signoff", "sim", CONFIG, *benches, *options, "--out", str(out), "-j", str(args.jobs)]
    print(" ".join(command), flush=True)
    (ROOT / args.runs).mkdir(parents=True, exist_ok=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = ROOT / args.runs / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"signoff sim {' '.join(benches)} exited with {run.returncode}, see {log}")
    return ROOT / out / "spec"


def save(figure, name):
    path = ROOT / PLOTS / f"{name}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{PLOTS / path.name}: {path.stat().st_size / 1024:.0f} kB", flush=True)


def run_folder(spec, bench, where, log="run.log"):
    folder = spec / bench / where
    if not (folder / log).is_file():
        raise RuntimeError(f"{folder} holds no run")
    return folder


# TRANSFER AND DNL
def linearity_options():
    """Sequence, start and dwell of the linearity bench's post line."""
    with open(ROOT / CONFIG, "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    words = shlex.split(next(bench["post"] for bench in benches if bench["name"] == "linearity"))
    options = dict(zip(words, words[1:]))
    return linearity.SEQUENCES[options["--sequence"]], float(options["--start"]), float(options["--dwell"])


def macro_transfer(folder, sequence, start, dwell):
    """Carry-code levels of one linearity run and its DNL by superposition, checked against its printed DNL."""
    times, out, _ = linearity.read_waveform(folder / "linearity.txt")
    levels = linearity.code_levels(times, out, sequence, start, dwell)
    dnl = dnl_of(levels, linearity.carry_steps(levels))
    agree(f"{folder.name} DNL", np.max(np.abs(dnl)), printed_once(folder / "post.log", "dnl_lsb"), 1e-5)
    return levels, dnl


def model_transfer(folder):
    """The 256-code transfer of the extracted ladder's sweep through the fitted buffer, checked against its printed DNL."""
    rows = ladder_sweep.read_csv(folder / "ladder" / "ladder_sweep.csv")
    levels = {word // 2: out for word, out, *_ in rows if word % 2 == 0}
    log = (folder / "buffer" / "buffer.log").read_text()
    buffer = model_fit.fit_buffer(log, folder / "buffer" / "open_loop.txt")
    outputs = model_fit.transfer(levels, buffer)
    dnl = dnl_of(outputs, linearity.count_steps(outputs))
    agree("model DNL", np.max(np.abs(dnl)), printed_once(folder / "command.log", "dnl_lsb"), 1e-5)
    return outputs, dnl


def plot_transfer(args):
    samples = args.samples or 20
    spec = simulate(args, "linearity", ["linearity"], ["--corner", "typ", "--samples", str(samples)])
    sequence, start, dwell = linearity_options()
    macro = []
    for sample in range(1, samples + 1):
        folder = run_folder(spec, "linearity", f"typ_sample_{sample}")
        macro.append(macro_transfer(folder, sequence, start, dwell))
    kind = netlist_kind(run_folder(spec, "linearity", "typ_sample_1"))
    spec = simulate(args, "model_transfer", ["model_transfer"], ["--corner", "typ"])
    model, model_dnl = model_transfer(run_folder(spec, "model_transfer", "typ", "command.log"))

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    codes = np.arange(CODES)
    left.plot(codes, [model[code] for code in codes], color="tab:gray", label="model")
    right.plot(codes[1:], model_dnl, color="tab:gray", linewidth=0.8, label="model")
    for index, (levels, dnl) in enumerate(macro):
        label = "transistors" if index == 0 else None
        left.plot(list(levels), list(levels.values()), "o", color="tab:blue", markersize=2.5, label=label)
        right.plot(codes[1:], dnl, ".", color="tab:blue", markersize=1.5, alpha=0.5, label=label)
    for limit in (-0.5, 0.5):
        right.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
    left.set(xlabel="code", ylabel="OUT (V)", xlim=(0, 255))
    right.set(xlabel="code", ylabel="DNL (LSB)", xlim=(0, 255), ylim=(-0.6, 0.6))
    left.legend(fontsize=7, loc="upper left")
    right.legend(fontsize=7, loc="lower left")
    worst = max(np.max(np.abs(dnl)) for _, dnl in macro)
    figure.suptitle(f"Transfer at typ. Transistors: {kind}, {samples} mismatch samples, carry codes,\n"
                    f"DNL by superposition (largest {worst:.3f} LSB). Model: extracted ladder sweep "
                    f"through the fitted buffer ({np.max(np.abs(model_dnl)):.3f} LSB).", fontsize=7.5)
    figure.tight_layout()
    save(figure, "transfer")


# SETTLING
def settling_corner(folder):
    """OUT less its settled level at each code, and the settling time, checked against the run's printed figures."""
    time, outs = read_wrdata(folder / "settling.txt", len(SETTLING_CODES))
    log = folder / "run.log"
    fired = printed_first_pass(log, "fired")
    traces, times = {}, {}
    for code, out in zip(SETTLING_CODES, outs):
        level = time_average(time, out, *SETTLED_WINDOW)
        agree(f"{folder.name} settled level at code {code}", level, printed_first_pass(log, f"final{code}"), 1e-6)
        leave = last_crossing(time[time > fired], out[time > fired], level, BAND)
        agree(f"{folder.name} last band crossing at code {code}", leave, printed_first_pass(log, f"leave{code}"), 1e-9)
        traces[code] = out - level
        times[code] = leave - fired
    agree(f"{folder.name} settling time", max(times.values()) / 1e-6, printed_once(log, "settle_us"), 1e-3)
    return time - fired, traces, times


def plot_settling(args):
    spec = simulate(args, "settling", ["settling"], ["--corner", ",".join(CORNERS)])
    figure, axes = plt.subplots(figsize=SIZE)
    kinds, slowest = set(), 0
    for corner in CORNERS:
        folder = run_folder(spec, "settling", corner)
        kinds.add(netlist_kind(folder))
        time, traces, times = settling_corner(folder)
        code = max(times, key=times.get)
        slowest = max(slowest, times[code])
        peak = traces[code][np.argmax(np.abs(traces[code]) * (time > 0))]
        axes.plot(time / 1e-6, traces[code] / 1e-3, color=COLOURS[corner],
                  label=f"{corner}, code {code}: peak {peak / 1e-3:+.0f} mV, {times[code] / 1e-6:.2f} us")
    axes.axhspan(-BAND / 1e-3, BAND / 1e-3, color="tab:gray", alpha=0.2, label="1 mV band")
    axes.set(xlabel="time after the avalanche (us)", ylabel="OUT less settled level (mV)", xlim=(-0.5, max(3, 1.5 * slowest / 1e-6)), ylim=(-5, 5))
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Settling after the 8 pC pulse, slowest of codes 0, 128 and 255 at each corner\n"
                   f"({', '.join(sorted(kinds))})", fontsize=8)
    figure.tight_layout()
    save(figure, "settling")


# LOOP GAIN
RANGES = {0: ("loop", "standard range"), 1: ("loop_fine", "fine range")}


def loop_corner(folder, fine):
    """Gain, phase and phase margin of each code in one range, checked against the phases that the run printed.
    The run prints the standard range's codes first and then the fine range's."""
    phases = printed(folder / "run.log", "phase_deg")
    if len(phases) != len(RANGES) * len(LOOP_CODES):
        raise ValueError(f"{folder}: {len(phases)} printed phases for {len(LOOP_CODES)} codes in {len(RANGES)} ranges")
    curves = {}
    for code, phase_printed in zip(LOOP_CODES, phases[fine * len(LOOP_CODES):(fine + 1) * len(LOOP_CODES)]):
        frequency, (gain_db, phase_deg) = read_wrdata(folder / f"loop_{fine}_{code}.txt", 2)
        unity, phase = crossover(frequency, gain_db, phase_deg)
        agree(f"{folder.name} phase at crossover, range {fine}, code {code}", phase, phase_printed, 1e-3)
        curves[code] = (frequency, gain_db, phase_deg, unity, 180 + phase)
    return curves


def plot_loop(args):
    spec = simulate(args, "loop", ["loop"], ["--corner", ",".join(CORNERS)])
    for fine, (name, label) in RANGES.items():
        figure, (gain, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
        kinds = set()
        for corner in CORNERS:
            folder = run_folder(spec, "loop", corner)
            kinds.add(netlist_kind(folder))
            curves = loop_corner(folder, fine)
            for code, style in zip(LOOP_CODES, ("-", "--")):
                frequency, gain_db, phase_deg, _, _ = curves[code]
                gain.semilogx(frequency, gain_db, style, color=COLOURS[corner], linewidth=1)
                phase.semilogx(frequency, phase_deg, style, color=COLOURS[corner], linewidth=1)
            code = min(curves, key=lambda code: curves[code][4])
            unity, margin = curves[code][3], curves[code][4]
            phase.plot([unity, unity], [-180, margin - 180], color=COLOURS[corner], linewidth=2.5, alpha=0.6,
                       label=f"phase margin at {corner}: {margin:.1f} deg at {unity / 1e6:.2f} MHz, code {code}")
        gain.axhline(0, color="black", linewidth=0.6)
        phase.axhline(-180, color="black", linewidth=0.6)
        gain.set(ylabel="gain (dB)")
        phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)", ylim=(-230, 15), xlim=(10, 1e8))
        phase.set_yticks([-180, -90, 0])
        gain.set_ylim(-60, 90)
        phase.legend(fontsize=6.5, loc="lower left")
        gain.set_title(f"Buffer loop gain with the SiPM load, {label}, typ, slow and fast\n"
                       f"codes 0 (solid) and 255 (dashed), {', '.join(sorted(kinds))}", fontsize=8)
        figure.tight_layout()
        save(figure, name)


# LEVEL-SHIFTER DELAY
def plot_shifter_delay(args):
    samples = args.samples or 200
    options = ["--corner", "slow", "--samples", str(samples), "--at", "vdd=1.08", "--at", "vddh=3.0,3.6"]
    spec = simulate(args, "shifter_delay", ["shifters"], options)
    delays, failures, kinds = {}, {}, set()
    for vddh in ("3.0", "3.6"):
        delays[vddh], failures[vddh] = [], 0
        for sample in range(1, samples + 1):
            folder = run_folder(spec, "shifters", shifter_folder(vddh, sample))
            kinds.add(netlist_kind(folder))
            failed = printed_once(folder / "run.log", "failures")
            if failed:
                failures[vddh] += 1
            else:
                delays[vddh].append(printed_once(folder / "run.log", "delay_ns"))
    for vddh, values in delays.items():
        if not values:
            raise ValueError(f"every shifter sample failed at VDDH {vddh} V")

    figure, axes = plt.subplots(figsize=SIZE)
    every = delays["3.0"] + delays["3.6"]
    bins = np.linspace(min(every) - 0.005, max(every) + 0.005, 41)
    tallest = 0
    for vddh, colour in (("3.0", "tab:orange"), ("3.6", "tab:blue")):
        values = delays[vddh]
        counts, _, _ = axes.hist(values, bins=bins, color=colour, alpha=0.7,
                                 label=f"VDDH {vddh} V: {min(values):.2f} to {max(values):.2f} ns, {failures[vddh]} failed")
        tallest = max(tallest, counts.max())
    axes.set(xlabel="slowest shifter edge (ns)", ylabel="samples", ylim=(0, 1.3 * tallest))
    axes.legend(fontsize=7, loc="upper center")
    axes.set_title(f"Level-shifter delay at slow, -40 C, VDD 1.08 V, {samples} mismatch samples at each VDDH\n"
                   f"({', '.join(sorted(kinds))})", fontsize=8)
    figure.tight_layout()
    save(figure, "shifter_delay")


def shifter_folder(vddh, sample):
    return f"slow_vdd_1.08_vddh_{vddh}_sample_{sample}"


# TRIM SEARCH
def plot_trim_search(args):
    """Channel 1 of the production trim on the transistors and on its fitted model, same sample and target."""
    spec = simulate(args, "trim_search", ["trim_agreement"], ["--corner", "typ", "--samples", "2"])
    folder = run_folder(spec, "trim_agreement", "typ_sample_1", log="command.log")
    time, (out, target, done) = read_wrdata(folder / "macro" / "search.txt", 3)
    steps = search_words(time, out, done)
    for start, word in steps:
        if start > time[0]:
            level = np.interp(start + READ_AT * TRIAL, time, out)
            if abs(level - (0.40 + word * LSB / 2)) > LSB:
                raise ValueError(f"OUT at {start * 1e6:.1f} us is {level:.4f} V, far from word {word}")
    model_time, (model_out, _, _) = read_wrdata(folder / "model" / "search.txt", 3)
    codes = {name: printed_once(folder / "command.log", f"{name}_code") for name in ("macro", "model")}
    error = printed_once(folder / "command.log", "macro_error_lsb")
    agree("trim search", steps[-1][1] / 2, codes["macro"], 0)
    shown = steps[-(BITS + 2)][0] - TRIAL

    figure, (levels, code) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(3, 2))
    levels.plot(time / 1e-6, out, color="tab:blue", linewidth=1, label="OUT, transistors")
    levels.plot(model_time / 1e-6, model_out, color="tab:gray", linewidth=1, linestyle="--", label="OUT, model")
    levels.plot(time / 1e-6, 2 * target, color="tab:red", linewidth=1, label="2 x TARGET")
    levels.set(ylabel="V")
    levels.legend(fontsize=7, loc="lower right")
    starts = [start / 1e-6 for start, _ in steps] + [time[-1] / 1e-6]
    words = [word / 2 for _, word in steps]
    code.stairs(words, starts, color="tab:green", baseline=None)
    code.set(xlabel="time (us)", ylabel="CODE + HALF/2", xlim=(shown / 1e-6, time[-1] / 1e-6), ylim=(-10, 265))
    code.set_yticks([0, 128, 256])
    levels.set_title(f"Channel 1 trim, typ, sample 1: code {codes['macro']:.0f} on transistors ({error:+.2f} LSB), "
                     f"{codes['model']:.0f} on the model\n({netlist_kind(folder)}, search logic in Icarus)", fontsize=8)
    figure.tight_layout()
    save(figure, "trim_search")


# MAIN
PLOTTERS = {"transfer": plot_transfer, "settling": plot_settling, "loop": plot_loop,
            "shifter_delay": plot_shifter_delay, "trim_search": plot_trim_search}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTTERS)} (default all)")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="cores for each signoff sim (default 3)")
    parser.add_argument("--samples", type=int, help="mismatch samples of the linearity and shifter runs in place of 20 and 200")
    parser.add_argument("--runs", type=Path, default=RUNS, help=f"folder of the run folders (default {RUNS})")
    parser.add_argument("--reuse", action="store_true", help="plot the run folders that are there and simulate nothing")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTTERS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")
    if args.samples is not None and args.samples < 2:
        parser.error("--samples must be 2 or more")

    try:
        for name in args.plots or PLOTTERS:
            PLOTTERS[name](args)
    except (OSError, RuntimeError, ValueError, StopIteration, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
