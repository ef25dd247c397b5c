"""Production trim of the SiPM anode voltage, one search of the trim logic for each channel.

A channel's anode must sit at V_BIAS - V_BR - V_OV, so that the SiPM sees the
wanted overvoltage above its breakdown, and the search drives TAP, half of
OUT, to TARGET = (V_BIAS - V_BR - V_OV)/2.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import channel_fit, model_fit

ROOT = Path(__file__).resolve().parent.parent
LSB = 8.984375e-3                      # V at OUT
TARGET_RANGE = (0.20, 1.3455)          # V, TARGET of codes 0 and 255 on the nominal transfer
RANGE_ENDS = (0.40, 2.69)              # V, anode range ends that a saturated code may stand for
RTL = ROOT / "build" / "rtl" / "venbia_trim.vvp"

# TESTER TIMING
# 250 kHz clock, reset released at 14 us, one start at 20 us; the search is
# done about 90 us later and is read at 114 us.
CLOCK = "pulse(0 {vdd} 1u 2n 2n 2u 4u)"
RESET = "pwl(0 0 14u 0 14.01u {vdd})"
START = "pulse(0 {vdd} 20u 2n 2n 8u 200u)"
READ_AT = 114e-6
STOP = 116e-6
SEARCH_FROM = 20e-6                    # s, end of the supply ramp and the reset, at trtol 1
SEARCH_TRTOL = 20                      # xtrtol of the macro search from SEARCH_FROM


class InputError(ValueError):
    pass


# CHANNEL FILE
@dataclass
class Channel:
    number: int
    breakdown: float                   # V
    anode: float                       # V
    target: float                      # V


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"{what} {value!r} is not a number")
    if not math.isfinite(value):
        raise InputError(f"{what} is {value}")
    return float(value)


def anode_voltage(bias, breakdown, overvoltage):
    return bias - breakdown - overvoltage


def read_channels(path, channels):
    """Channels of a trim file with their anode voltage and TARGET; every fault of the file is an InputError."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not a valid trim file: {error}") from None

    unknown = sorted(set(data) - {"cathode_bias_v", "overvoltage_v", "breakdown_v"})
    if unknown:
        raise InputError(f"{path}: unknown key {unknown[0]}")
    for key in ("cathode_bias_v", "overvoltage_v", "breakdown_v"):
        if key not in data:
            raise InputError(f"{path}: no {key}")
    bias = number(data["cathode_bias_v"], f"{path}: cathode_bias_v")
    overvoltage = number(data["overvoltage_v"], f"{path}: overvoltage_v")
    table = data["breakdown_v"]
    if not isinstance(table, dict):
        raise InputError(f"{path}: breakdown_v must be a table of channel = volts")

    listed = {}
    for key, value in table.items():
        if not re.fullmatch(r"[1-9][0-9]*", key):
            raise InputError(f"{path}: {key!r} is not a channel number")
        listed[int(key)] = value
    if len(listed) != channels:
        raise InputError(f"{path} holds {len(listed)} channels, and {channels} were asked for")
    problems = []
    result = []
    for channel in range(1, channels + 1):
        if channel not in listed:
            problems.append(f"channel {channel} has no breakdown voltage")
            continue
        try:
            breakdown = number(listed[channel], f"channel {channel}: breakdown voltage")
        except InputError as error:
            problems.append(str(error))
            continue
        anode = anode_voltage(bias, breakdown, overvoltage)
        target = anode / 2

        # A nanovolt of slack, so that a range end given in millivolts is not lost to rounding
        if not TARGET_RANGE[0] - 1e-9 <= target <= TARGET_RANGE[1] + 1e-9:
            problems.append(f"channel {channel}: TARGET {target:.4f} V (anode {anode:.4f} V) lies outside "
                            f"{TARGET_RANGE[0]:.2f} to {TARGET_RANGE[1]:.4f} V")
            continue
        result.append(Channel(channel, breakdown, anode, target))
    if problems:
        raise InputError(f"{path}: " + "; ".join(problems))
    return bias, overvoltage, result


# RESULT OF ONE SEARCH
@dataclass
class Outcome:
    code: int
    out: float                         # V
    done: bool
    out_of_range: bool


def judge(channel, outcome, bias):
    """Error in LSB, the resulting overvoltage, and the reason a channel fails (empty when it passes)."""
    error_lsb = (outcome.out - channel.anode) / LSB
    overvoltage = bias - outcome.out - channel.breakdown
    if not outcome.done:
        return error_lsb, overvoltage, "the search did not finish"
    if outcome.out_of_range:
        ends = {0: RANGE_ENDS[0], 255: RANGE_ENDS[1]}
        if outcome.code not in ends:
            return error_lsb, overvoltage, f"out_of_range with code {outcome.code}, which is no range end"
        distance = abs(channel.anode - ends[outcome.code]) / LSB
        if distance > 0.5:
            return error_lsb, overvoltage, (f"code saturated at {outcome.code}, and the anode voltage lies "
                                            f"{distance:.2f} LSB from {ends[outcome.code]:.2f} V")
        return error_lsb, overvoltage, ""
    if abs(error_lsb) > 1:
        return error_lsb, overvoltage, f"output {error_lsb:+.2f} LSB from the anode voltage"
    return error_lsb, overvoltage, ""


def read_outcome(log, vdd, label):
    names = [f"code{bit}_v" for bit in range(8)] + ["done_v", "out_of_range_v", "out_v"]
    value = model_fit.printed(log, names, label)

    def logic(name):
        level = value[name] / vdd
        if 0.1 < level < 0.9:
            raise RuntimeError(f"{label}: {name} is at {value[name]:.3f} V, no logic level")
        return level >= 0.9

    code = sum(1 << bit for bit in range(8) if logic(f"code{bit}_v"))
    return Outcome(code=code, out=value["out_v"], done=logic("done_v"), out_of_range=logic("out_of_range_v"))


# DECKS
def control(record, search_trtol=None):
    """The search's transient, its record and the measures read at READ_AT.

    With search_trtol, the transient stops at SEARCH_FROM and resumes with that
    xtrtol, as in the channel bench. It is not resumed if it stopped earlier,
    because resume would start it again from zero.
    """
    lines = [".control",
             "set num_threads=1"]
    if search_trtol is None:
        lines += [f"tran 20n {STOP:g} 0 500n"]
    else:
        lines += [f"stop when time > {SEARCH_FROM:g}",
                  f"tran 20n {STOP:g} 0 500n",
                  "let reached = time[length(time) - 1]",
                  f"if reached ge {SEARCH_FROM:g}",
                  "  delete all",
                  f"  set xtrtol={search_trtol}",
                  "  resume",
                  "end"]

    # The record goes first, because a measure named like a node would replace its vector.
    lines += [f"wrdata {record} v(out) v(target) v(done)"]
    lines += [f"meas tran code{bit}_v find v(c{bit}) at={READ_AT:g}" for bit in range(8)]
    lines += [f"meas tran {name}_v find v({name}) at={READ_AT:g}" for name in ("done", "out_of_range", "out")]
    return lines + [".endc", ".end", ""]


def tester_lines(vdd, target):
    return [f"Vtarget target_src 0 {target:.9g}",
            "Rtarget target_src target 1k",
            "Ctarget target 0 2p",
            f"Vclk clk 0 {CLOCK.format(vdd=vdd)}",
            f"Vrst rst_n 0 {RESET.format(vdd=vdd)}",
            f"Vstart start 0 {START.format(vdd=vdd)}"]


def model_deck(osdi, card, vddh, vdd, target, record):
    """The search in Icarus against the model, its pins driven by the bridges through 200 Ohm."""
    pins = [f"c{bit}" for bit in range(8)] + ["half", "cmp_clk"]
    digital = [f"d{bit}" for bit in range(8)] + ["dhalf", "dstrobe"]
    lines = ["Venbia trim search on the model",
             ".control",
             f"pre_osdi {osdi}",
             ".endc",
             f".include {ROOT / 'benches' / 'sipm.sp'}",
             card,
             "",
             "* SUPPLIES AND REFERENCE PADS",
             f"Vvddh vddh_src 0 {vddh}",
             "Rvddh vddh_src vddh 0.5",
             f"Vvdd vdd_src 0 {vdd}",
             "Rvdd vdd_src vdd 0.5",
             "Vrefh refh_src 0 1.35",
             f"Rrefh refh_src vrefh {model_fit.PAD_RESISTANCE:g}",
             "Vrefl refl_src 0 0.20",
             f"Rrefl refl_src vrefl {model_fit.PAD_RESISTANCE:g}",
             "",
             "* TESTER",
             *tester_lines(vdd, target),
             "",
             "* SEARCH",
             "* The model is of the standard range, so RANGE and CMP_EN only load their bridges.",
             "Vrange range_src 0 0",
             "Aread [clk rst_n start cmp range_src] [dclk drst dstart dcmp drange_in] core_in",
             f".model core_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g}",
             "Atrim [dclk drst dstart dcmp drange_in] [d7 d6 d5 d4 d3 d2 d1 d0 dhalf dstrobe dbusy ddone dlimit drange dcmp_en]",
             "+ venbia_trim",
             f".model venbia_trim d_cosim simulation=\"ivlng\" sim_args=[\"{RTL}\"]",
             "Adrive [" + " ".join(digital) + " dbusy ddone dlimit drange dcmp_en] [" + " ".join(f"q_{pin}" for pin in pins)
             + " busy done out_of_range range cmp_en] core_out",
             f".model core_out dac_bridge out_low=0 out_high={vdd:g} t_rise=500p t_fall=500p",
             *[f"Rq{pin} q_{pin} {pin} 200" for pin in pins],
             "Rbusy busy 0 1meg",
             "Rdone done 0 1meg",
             "Rlimit out_of_range 0 1meg",
             "Rrange range 0 1meg",
             "Rcmp_en cmp_en 0 1meg",
             "",
             "* MODEL AND LOAD",
             "Ndut vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out channel",
             *channel_fit.SIPM_LOAD,
             "",
             *control(record)]
    return "\n".join(lines)


def macro_deck(header, netlist, logic, vdd, target, record):
    """The same search against the transistor macro of the fitted sample, with kit cells at its pins."""
    lines = ["Venbia trim search on the macro",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'spice' / 'venbia.spice'}",
             f".include {ROOT / 'benches' / 'sipm.sp'}",
             f".include {ROOT / 'benches' / 'supplies.sp'}",
             f".include {logic}",
             "",
             "* MACRO FIRST",
             "* The sample's mismatch is drawn in the order of the instances.",
             channel_fit.MACRO,
             "",
             "* SUPPLIES, TESTER AND LOGIC",
             "Xsupplies vddh vdd vrefh vrefl supplies",
             *tester_lines(vdd, target),
             "Vrange range_src 0 0",
             "Xtrim vdd 0 clk rst_n start cmp range_src c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk busy done out_of_range range",
             "+ cmp_en trim_logic",
             "",
             "* LOAD",
             *channel_fit.SIPM_LOAD,
             "",
             "* Trapezoidal integration with a 500 ns step ceiling, and trtol 1 through the",
             "* supply ramp and the reset, then xtrtol 20, as in the channel bench.",
             ".option method=trap",
             "",
             *control(record, SEARCH_TRTOL)]
    return "\n".join(lines)


def logic_netlist(folder):
    """benches/trim_logic.sp with the project's root in place of $ROOT, which only the sign-off expands."""
    text = (ROOT / "benches" / "trim_logic.sp").read_text().replace("$ROOT", str(ROOT))
    path = Path(folder) / "trim_logic.sp"
    path.write_text(text)
    return path


def compile_model(folder):
    osdi = Path(folder) / "venbia.osdi"
    compiled = subprocess.run(["openvaf", str(ROOT / "model" / "venbia.va"), "-o", str(osdi)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"openvaf failed: {compiled.stdout}{compiled.stderr}")
    return osdi


def search_model(folder, osdi, card, vddh, vdd, target):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "search.sp"
    deck_path.write_text(model_deck(osdi.resolve(), card, vddh, vdd, target, (folder / "search.txt").resolve()))
    return read_outcome(model_fit.run_ngspice(deck_path, f"model search in {folder}"), vdd, f"model search in {folder}")


def check_rtl():
    if not RTL.exists():
        raise RuntimeError(f"{RTL} is missing; make rtl builds it")


# PROCEDURE
def fit_card(fits, channel):
    path = Path(fits) / f"typ_sample_{channel}" / "channel.model"
    try:
        card = path.read_text().strip()
    except OSError:
        raise RuntimeError(f"channel {channel} has no fit: {path} is missing") from None
    if not card.startswith(".model channel venbia"):
        raise RuntimeError(f"{path} is not a model card")
    return card


def table(rows):
    header = ("channel", "V_BR (V)", "anode (V)", "TARGET (V)", "code", "OUT (V)", "error (LSB)", "V_OV (V)", "result")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for channel, outcome, error_lsb, overvoltage, reason in rows:
        result = f"fail: {reason}" if reason else ("pass, saturated" if outcome.out_of_range else "pass")
        lines.append(f"| {channel.number} | {channel.breakdown:.3f} | {channel.anode:.4f} | {channel.target:.5f} | "
                     f"{outcome.code} | {outcome.out:.4f} | {error_lsb:+.2f} | {overvoltage:.4f} | {result} |")
    return "\n".join(lines)


def run(args):
    bias, overvoltage, channels = read_channels(args.cases, args.channels)
    vddh, vdd = 3.3, 1.2
    check_rtl()
    cards = {channel.number: fit_card(args.fits, channel.number) for channel in channels}

    out_dir = Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(out_dir)

    def search(channel):
        return search_model(out_dir / f"channel_{channel.number}", osdi, cards[channel.number], vddh, vdd, channel.target)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(search, channels))

    rows = [(channel, outcome, *judge(channel, outcome, bias)) for channel, outcome in zip(channels, outcomes)]
    text = (f"Trim at typ on the model, cathode bias {bias:g} V, overvoltage {overvoltage:g} V, "
            f"fits from {args.fits}\n\n{table(rows)}\n")
    partial = out_dir / "trim.md.partial"
    partial.write_text(text)
    partial.replace(out_dir / "trim.md")
    print(text, end="")
    failed = [row[0].number for row in rows if row[4]]
    print(f"channels = {len(rows)}")
    print(f"failed_channels = {len(failed)}")
    return 1 if failed else 0


def agreement(args):
    """One channel of the trim file on the model and on the macro, with the same mismatch sample and target."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vddh, vdd, seed = (os.environ.get(name) for name in ("SIGNOFF_VDDH", "SIGNOFF_VDD", "SIGNOFF_SEED"))
    if not (args.out and header and netlist and vddh and vdd):
        raise RuntimeError("SIGNOFF_DIR (or --out), SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_VDDH must be set")
    if not seed or not re.fullmatch(r"[1-9][0-9]*", seed):
        raise RuntimeError("the agreement runs on a mismatch sample, and SIGNOFF_SEED names none")
    bias, overvoltage, channels = read_channels(args.cases, args.channels)
    if int(seed) > len(channels):
        raise RuntimeError(f"sample {seed} has no channel in {args.cases}")
    channel = channels[int(seed) - 1]
    check_rtl()

    out_dir = Path(args.out).resolve()
    header, netlist, vddh, vdd = Path(header).resolve(), Path(netlist).resolve(), float(vddh), float(vdd)
    figures = channel_fit.fit_channel(out_dir, header, netlist, vddh, vdd)
    card = (out_dir / "channel.model").read_text().strip()
    model = search_model(out_dir / "model", compile_model(out_dir), card, vddh, vdd, channel.target)

    macro_dir = out_dir / "macro"
    macro_dir.mkdir(parents=True, exist_ok=True)
    deck_path = macro_dir / "search.sp"
    deck_path.write_text(macro_deck(header, netlist, logic_netlist(macro_dir), vdd, channel.target,
                                    macro_dir / "search.txt"))
    macro = read_outcome(model_fit.run_ngspice(deck_path, "macro search"), vdd, "macro search")

    # A search that did not finish holds no code to compare.
    unfinished = [name for name, outcome in (("model", model), ("macro", macro)) if not outcome.done]
    if unfinished:
        raise RuntimeError(f"the {' and the '.join(unfinished)} search did not finish")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, outcome in (("model", model), ("macro", macro)):
        error_lsb, _, reason = judge(channel, outcome, bias)
        print(f"{name}_code = {outcome.code}")
        print(f"{name}_error_lsb = {error_lsb:.4f}")
        print(f"{name} channel {channel.number}: {'fail: ' + reason if reason else 'pass'}")
    print(f"code_difference = {abs(model.code - macro.code)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cases", required=True, help="trim file: cathode bias, overvoltage and breakdown voltages")
    parser.add_argument("--channels", type=int, required=True, help="channels the file must hold")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("check", help="check the trim file and print each channel's TARGET")
    procedure = commands.add_parser("run", help="trim every channel on the model with its fitted sample")
    procedure.add_argument("--fits", required=True, help="run folder of the trim_fit bench, holding typ_sample_N")
    procedure.add_argument("--out", required=True, help="folder for the searches and trim.md")
    procedure.add_argument("--jobs", type=int, default=1)
    compare = commands.add_parser("agreement", help="one channel on the model and the macro (a command bench)")
    compare.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        if args.command == "check":
            bias, overvoltage, channels = read_channels(args.cases, args.channels)
            for channel in channels:
                print(f"channel {channel.number}: anode {channel.anode:.4f} V, TARGET {channel.target:.5f} V")
            return 0
        if args.command == "run":
            return run(args)
        return agreement(args)
    except InputError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    except (OSError, RuntimeError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
