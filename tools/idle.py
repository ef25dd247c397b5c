import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import ladder_sweep

ROOT = Path(__file__).resolve().parent.parent
CODES = 256
CHANGE_AT = 40e-6                        # RANGE rises here, after the standard-range window
# A 1 us step ceiling in place of the 50 ns print step halves the run and gives
# the same currents to the printed digit at typ.
WINDOWS = {"current_ua": (30e-6, 40e-6), "fine_current_ua": (70e-6, 80e-6)}
FIGURE = re.compile(r"^(fine_current_ua|current_ua) = (\S+)$", re.MULTILINE)


def read_sweep(path):
    """Current of both reference pads (A) for each code with HALF low, from ladder_sweep.csv."""
    currents = {word // 2: abs(refh) + abs(refl)
                for word, _, refh, refl in ladder_sweep.read_csv(path) if word % 2 == 0}
    missing = sorted(set(range(CODES)) - set(currents))
    if missing:
        raise ValueError(f"{path}: {len(missing)} of {CODES} codes missing, first {missing[0]}")
    return currents


def worst_code(currents):
    """The code that draws the most reference current, the lowest one on a tie."""
    if not currents:
        raise ValueError("no codes to choose from")
    return max(sorted(currents), key=lambda code: currents[code])


def deck(header, netlist, code):
    """The macro idle at one code with the strobe and CMP_EN low, in the standard range and then in the fine
    range, printing the average current of every supply and pad in each."""
    lines = [f"Venbia idle current, code {code} with the clock stopped",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'spice' / 'venbia.spice'}",
             f".include {ROOT / 'benches' / 'sipm.sp'}",
             f".include {ROOT / 'benches' / 'supplies.sp'}",
             f".include {ROOT / 'benches' / 'code_source.sp'}",
             "",
             "* SUPPLIES, CODE AND TARGET",
             "Xsupplies vddh vdd vrefh vrefl supplies",
             f"Xcode 0 c0 c1 c2 c3 c4 c5 c6 c7 half code_source value={code} lsb_half=0",
             "Vtarget target_src 0 0.8",
             "Rtarget target_src target 1k",
             "Rstrobe cmp_clk 0 200",
             "",
             "* RANGE AND COMPARATOR ENABLE",
             f"Vrange range_src 0 pwl(0 0 {CHANGE_AT:g} 0 {CHANGE_AT + 1e-7:g} {{vdd}})",
             "Rrange range_src range 200",
             "Rcmp_en cmp_en 0 200",
             "",
             "* MACRO AND LOAD",
             "Xdut vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out range cmp_en venbia",
             "Vbias vbias 0 28",
             "Vfire fire 0 0",
             "Xsipm out vbias fire sipm",
             "",
             ".control",
             "set num_threads=1",
             "save v.xsupplies.vvddh#branch v.xsupplies.vvdd#branch v.xsupplies.vrefh#branch v.xsupplies.vrefl#branch",
             f"tran 50n {max(end for _, end in WINDOWS.values()) * 1e6:g}u 0 1u"]
    for figure, (begin, end) in WINDOWS.items():
        window = f"from={begin:g} to={end:g}"
        for name, source in (("high", "vvddh"), ("core", "vvdd"), ("reference_high", "vrefh"), ("reference_low", "vrefl")):
            lines.append(f"meas tran {name} avg i(v.xsupplies.{source}) {window}")
        lines += ["let current = 1e6*(abs(high) + abs(core) + abs(reference_high) + abs(reference_low))",
                  f'echo "{figure} = $&current"']
    lines += [".endc",
              ".end",
              ""]
    return "\n".join(lines)


def idle_current(out_dir, header, netlist, code):
    """Run the idle deck in out_dir and return the currents it prints (uA), by figure name."""
    deck_path = Path(out_dir) / "idle.sp"
    deck_path.write_text(deck(Path(header).resolve(), Path(netlist).resolve(), code))
    run = subprocess.run(["ngspice", "-b", deck_path.name], cwd=out_dir, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (Path(out_dir) / "idle.log").write_text(log)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice exited with {run.returncode}, see {out_dir}/idle.log")
    return parse_current(log)


def parse_current(log):
    """The current_ua and fine_current_ua figures of an idle log, one each, which must be finite numbers."""
    currents = {}
    for name, text in FIGURE.findall(log):
        if name in currents:
            raise ValueError(f"more than one {name} line in the idle log")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name} does not parse: {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {text}")
        currents[name] = value
    missing = [name for name in WINDOWS if name not in currents]
    if missing:
        raise ValueError(f"no {missing[0]} line in the idle log")
    return currents


def main(argv=None):
    parser = argparse.ArgumentParser(description="Idle current of the macro at the code that draws the most reference current")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not args.out or not header or not netlist:
            raise RuntimeError("SIGNOFF_DIR (or --out), SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        out_dir = Path(args.out)
        sweep_dir = out_dir / "sweep"

        # WORST CODE
        sweep = subprocess.run([sys.executable, str(ROOT / "tools" / "ladder_sweep.py"), "--out", str(sweep_dir), "--words", "even"])
        if sweep.returncode != 0:
            raise RuntimeError(f"the ladder sweep exited with {sweep.returncode}")
        currents = read_sweep(sweep_dir / "ladder_sweep.csv")
        code = worst_code(currents)
        print(f"reference current at code {code}: {1e6 * currents[code]:.2f} uA (code 255: {1e6 * currents[255]:.2f} uA)")

        # IDLE TRANSIENT
        currents = idle_current(out_dir, header, netlist, code)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"idle: {error}", file=sys.stderr)
        return 1
    print(f"worst_code = {code}")
    for name in WINDOWS:
        print(f"{name} = {currents[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
