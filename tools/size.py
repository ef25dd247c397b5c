"""Device tables from ngspice sweeps of the kit's devices, and the sizes that the blocks take from them."""

import argparse
import csv
import math
import os
import subprocess
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

CORNERS = {
    "typ": {"mos": "mos_tt", "res": "res_typ", "temp": 27, "vddh": 3.3},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "temp": -40, "vddh": 3.0},
}

BIAS_CURRENT = 10e-6        # A, beta multiplier reference
BIAS_RATIO = 4              # K of the beta multiplier
BIAS_SEGMENTS = 3           # RS is three rppd segments of 1 um width
LADDER_UNIT = 20e3          # Ohm, Ru
LADDER_UNIT_WIDTH = 3.4     # um, about 900 um2 a unit for the mid-scale step
SWITCH_RON = 95.0           # Ohm at the slow corner, both references
TG_PMOS_RATIO = 2           # TG PMOS width over NMOS width
CORE_SLOW = 1.08            # V, core supply at the slow corner
LATCH_RATIO = 3.5           # latch pull-down current over the limiter current at slow
LIMITER_FINGERS = 10        # limiter, ten fingers of the bias reference device
DRIVER_STAGE = 0.25e-9      # s, slowest edge of a switch driver into its load at slow
DRIVER_WIDTHS = [1, 1.5, 2, 3, 4, 6, 8]   # um, NMOS of the swept inverters, PMOS twice as wide
WIRE_LOAD = 20e-15          # F, shifter to switch wiring
ROOT = Path(__file__).resolve().parents[1]

GRID_UM = 0.1


def header(corner):
    settings = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/models/cornerMOShv.lib {settings['mos']}",
        f".lib {MODELS}/models/cornerRES.lib {settings['res']}",
        f".temp {settings['temp']}",
        ".option method=gear reltol=1e-5",
    ])


def ngspice(folder, name, body):
    """Run one deck in the folder and return the rows that it wrote with wrdata."""
    init = "\n".join(f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi")))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\n{init}\n")
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    deck.write_text(f"* {name}\n{body.replace('DATA', str(data))}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}, timeout=600)
    if done.returncode != 0 or not data.exists() or "rror" in done.stdout:
        raise RuntimeError(f"ngspice failed on {deck}:\n{done.stdout[-2000:]}")
    rows = [[float(value) for value in line.split()] for line in data.read_text().splitlines() if line.strip()]
    if not rows:
        raise RuntimeError(f"{data} is empty")
    return rows


def write_table(path, names, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        writer.writerows(rows)


# RPPD

def rppd_table(folder, corner, width):
    """Resistance of rppd against length, and the sheet and end resistance fitted to it."""
    lengths = [20, 40, 80, 160]
    body = [header(corner)]
    for index, length in enumerate(lengths):
        body += [f"V{index} t{index} 0 1", f"XR{index} t{index} 0 0 rppd w={width}u l={length}u"]
    body += [".control", "op"]
    body += [f"let r{index} = -1/v{index}#branch" for index in range(len(lengths))]
    body += ["wrdata DATA " + " ".join(f"r{index}" for index in range(len(lengths))), ".endc"]
    rows = ngspice(folder, f"rppd_w{width}_{corner}", "\n".join(body))
    resistances = [value for index, value in enumerate(rows[0]) if index % 2 == 1]
    if len(resistances) != len(lengths):
        raise RuntimeError(f"rppd table: {len(resistances)} values for {len(lengths)} lengths")
    slope, end = fit_line(lengths, resistances)
    write_table(folder / f"rppd_w{width}_{corner}.csv", ["length_um", "ohm"], zip(lengths, resistances))
    return slope, end


def fit_line(xs, ys):
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return slope, mean_y - slope * mean_x


# HV NMOS GM/ID

def nmos_table(folder, corner):
    """Drain current of the bias unit device (w=4u l=2u) against VGS and VSB, at VDS = 1 V."""
    body = "\n".join([
        header(corner),
        "Vd d 0 1",
        "Vg g 0 0",
        "Vb b 0 0",
        "XN d g 0 b sg13_hv_nmos w=4u l=2u",
        ".control",
        "dc Vg 0.2 1.5 0.002 Vb 0 -0.4 -0.1",
        "wrdata DATA -vd#branch",
        ".endc",
    ])
    rows = ngspice(folder, f"nmos_{corner}", body)
    points = len(rows) // 5
    table = []
    for step in range(5):
        for vgs, current in rows[step * points:(step + 1) * points]:
            table.append((round(vgs, 4), 0.1 * step, current))
    gm_id = []
    for step in range(5):
        curve = [row for row in table if row[1] == 0.1 * step]
        for (v0, _, i0), (v1, vsb, i1) in zip(curve, curve[1:]):
            if i0 > 0 and i1 > 0:
                gm_id.append((round(0.5 * (v0 + v1), 4), vsb, 0.5 * (i0 + i1), math.log(i1 / i0) / (v1 - v0)))
    write_table(folder / f"nmos_gmid_{corner}.csv", ["vgs", "vsb", "id", "gm_over_id"], gm_id)
    return table


def vgs_at(table, current, vsb):
    """VGS that carries the current at the body bias, by interpolation in the table."""
    curve = [(vgs, i) for vgs, step, i in table if abs(step - vsb) < 1e-9]
    for (v0, i0), (v1, i1) in zip(curve, curve[1:]):
        if i0 <= current <= i1:
            return v0 + (v1 - v0) * (current - i0) / (i1 - i0)
    raise ValueError(f"{current:g} A is outside the table at VSB = {vsb} V")


def bias_resistor(table):
    """RS of the beta multiplier: VGS of the unit at I less VGS of the K-wide device at I, over I.

    The K-wide device carries I/K per unit and sits on RS, so its body bias is I RS;
    the fixed point is found by iteration, with linear interpolation in VSB.
    """
    resistor = 10e3
    for _ in range(30):
        source = BIAS_CURRENT * resistor
        low = math.floor(source / 0.1 + 1e-9) * 0.1
        weight = (source - low) / 0.1
        vgs_wide = (1 - weight) * vgs_at(table, BIAS_CURRENT / BIAS_RATIO, round(low, 1)) \
            + weight * vgs_at(table, BIAS_CURRENT / BIAS_RATIO, round(low + 0.1, 1))
        resistor = (vgs_at(table, BIAS_CURRENT, 0.0) - vgs_wide) / BIAS_CURRENT
    return resistor


# SWITCH RON

def switch_table(folder, corner):
    """On resistance times width of a 10 um hv NMOS at VREFL and of a 10 + 20 um TG at VREFH."""
    vddh = CORNERS[corner]["vddh"]
    body = "\n".join([
        header(corner),
        f"Vg g 0 {vddh}",
        "Vl l 0 0.2",
        "Vld ld 0 0.21",
        "XNL ld g l 0 sg13_hv_nmos w=10u l=0.45u",
        "Vh h 0 1.35",
        "Vhd hd 0 1.36",
        "XNH hd g h 0 sg13_hv_nmos w=10u l=0.45u",
        f"XPH hd 0 h vh sg13_hv_pmos w={10 * TG_PMOS_RATIO}u l=0.45u",
        f"Vnw vh 0 {vddh}",
        ".control",
        "op",
        "let low = 0.01/(-vld#branch)",
        "let high = 0.01/(-vhd#branch)",
        "wrdata DATA low high",
        ".endc",
    ])
    row = ngspice(folder, f"switch_{corner}", body)[0]
    values = [value for index, value in enumerate(row) if index % 2 == 1]
    if len(values) != 2:
        raise RuntimeError(f"switch table: expected two resistances, got {row}")
    low, high = values
    write_table(folder / f"switch_{corner}.csv", ["switch", "ohm_at_10um"], [("vrefl_nmos", low), ("vrefh_tg", high)])
    return low, high


# SHIFTER LATCH

def latch_table(folder, bias_rs_l):
    """Limiter current of the bias line and hv NMOS pull-down current per um at 1.08 V, at the slow corner."""
    vddh = CORNERS["slow"]["vddh"]
    body = "\n".join([
        header("slow"),
        f".lib {MODELS}/models/cornerCAP.lib cap_wcs",
        f".param bias_rs_l={bias_rs_l}u",
        f".include {ROOT}/spice/bias.spice",
        f"Vh vddh 0 {vddh}",
        "XBIAS vddh 0 vlim vddh vddh bias",
        f"Vl limit 0 {vddh / 2}",
        f"XL limit vlim vddh vddh sg13_hv_pmos w={4 * LIMITER_FINGERS}u l=1u ng={LIMITER_FINGERS}",
        f"Vd drain 0 {vddh / 2}",
        f"Vg gate 0 {CORE_SLOW}",
        "XN drain gate 0 0 sg13_hv_nmos w=10u l=0.45u ng=2",
        ".control",
        "op",
        "let limiter = vl#branch",
        "let pulldown = -vd#branch/10",
        "wrdata DATA limiter pulldown",
        ".endc",
    ])
    row = ngspice(folder, "latch_slow", body)[0]
    values = [value for index, value in enumerate(row) if index % 2 == 1]
    if len(values) != 2 or min(values) <= 0:
        raise RuntimeError(f"latch table: expected two positive currents, got {row}")
    limiter, per_um = values
    write_table(folder / "latch_slow.csv", ["quantity", "ampere"], [("limiter", limiter), ("pulldown_per_um", per_um)])
    return limiter, per_um


def latch_width(limiter, per_um):
    """Pull-down width that sinks LATCH_RATIO times the limiter current, on the grid and rounded up."""
    if limiter <= 0 or per_um <= 0:
        raise ValueError("latch currents must be positive")
    return math.ceil(LATCH_RATIO * limiter / per_um / GRID_UM - 1e-9) * GRID_UM


# SWITCH DRIVERS

def switch_loads(wl, wn, wp):
    """Gate loads of each driven line: the switch of a doubled upper bit, whose source and drain sit at
    the reference, and the gate-logic inputs that also hang on the line."""
    return {
        "h": [f"sg13_hv_nmos w={2 * wn:g}u l=0.45u ng=6 ref=1.35",
              "sg13_hv_pmos w=3u l=0.45u", "sg13_hv_nmos w=0.5u l=0.45u"],
        "hb": [f"sg13_hv_pmos w={2 * wp:g}u l=0.45u ng=12 ref=1.35"],
        "l": [f"sg13_hv_nmos w={2 * wl:g}u l=0.45u ng=4 ref=0.2",
              "sg13_hv_pmos w=5u l=0.45u", "sg13_hv_nmos w=1u l=0.45u"],
    }


def load_lines(name, node, devices):
    lines = [f"XW{name} {node} 0 cparasitic c={WIRE_LOAD * 1e15:g}f"]
    for index, device in enumerate(devices):
        words = device.split()
        ref = [word for word in words if word.startswith("ref=")]
        words = [word for word in words if not word.startswith("ref=")]
        pmos = words[0].endswith("pmos")
        if ref:
            rail = f"r{name}{index}"
            lines.append(f"V{rail} {rail} 0 {ref[0][4:]}")
            bulk = "vddh" if pmos else "0"
            lines.append(f"XL{name}{index} {rail} {node} {rail} {bulk} {' '.join(words)}")
        else:
            rail = "vddh" if pmos else "0"
            lines.append(f"XL{name}{index} {rail} {node} {rail} {rail} {' '.join(words)}")
    return lines


def driver_table(folder, switch_widths, extra=None):
    """Slowest edge of an hv inverter into each switch line against its NMOS width, at the slow corner."""
    vddh = CORNERS["slow"]["vddh"]
    loads = switch_loads(*switch_widths)
    for name, devices in (extra or {}).items():
        loads[name] = loads[name] + devices
    body = [header("slow"), f".lib {MODELS}/models/cornerCAP.lib cap_wcs", f"Vh vddh 0 {vddh}",
            f"Vin in 0 pulse(0 {vddh} 1n 100p 100p 5n 10n)"]
    names = []
    for name, devices in loads.items():
        for width in DRIVER_WIDTHS:
            node = f"{name}_{str(width).replace('.', 'p')}"
            body += [f"XP{node} {node} in vddh vddh sg13_hv_pmos w={2 * width}u l=0.45u",
                     f"XN{node} {node} in 0 0 sg13_hv_nmos w={width}u l=0.45u"]
            body += load_lines(node, node, devices)
            names.append((name, width, node))
    body += [".control", "tran 5p 11n"]
    for name, width, node in names:
        body += [f"meas tran rise_{node} trig v(in) val={vddh / 2} fall=1 targ v({node}) val={vddh / 2} rise=1",
                 f"meas tran fall_{node} trig v(in) val={vddh / 2} rise=1 targ v({node}) val={vddh / 2} fall=1"]
    body += ["wrdata DATA " + " ".join(f"rise_{node} fall_{node}" for _, _, node in names), ".endc"]
    row = ngspice(folder, "driver_slow", "\n".join(body))[0]
    values = [value for index, value in enumerate(row) if index % 2 == 1]
    if len(values) != 2 * len(names):
        raise RuntimeError(f"driver table: {len(values)} delays for {len(names)} inverters")
    table = {}
    rows = []
    for (name, width, _), rise, fall in zip(names, values[0::2], values[1::2]):
        if rise <= 0 or fall <= 0:
            raise RuntimeError(f"driver table: no edge from the {width} um inverter into {name}")
        table.setdefault(name, []).append((width, max(rise, fall)))
        rows.append((name, width, rise, fall))
    write_table(folder / "driver_slow.csv", ["line", "nmos_um", "rise_s", "fall_s"], rows)
    return table


def driver_width(curve, target=DRIVER_STAGE):
    """Narrowest NMOS width whose slowest edge meets the target, interpolated in 1/width and rounded up."""
    curve = sorted(curve)
    if not curve:
        raise ValueError("empty delay table")
    if curve[0][1] <= target:
        return curve[0][0]
    for (w0, d0), (w1, d1) in zip(curve, curve[1:]):
        if d0 > target >= d1:
            inverse = 1 / w0 + (1 / w1 - 1 / w0) * (d0 - target) / (d0 - d1)
            return math.ceil(1 / inverse / GRID_UM - 1e-9) * GRID_UM
    raise ValueError(f"no width in the table reaches {target:g} s (widest gives {curve[-1][1]:g} s)")


def grid(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/size", help="folder for the decks and tables")
    parser.add_argument("--out", default="spice/sizes.spice")
    args = parser.parse_args(argv)
    folder = Path(args.tables).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    sheet_1u, end_1u = rppd_table(folder, "typ", 1)
    sheet_unit, end_unit = rppd_table(folder, "typ", LADDER_UNIT_WIDTH)
    table = nmos_table(folder, "typ")
    bias_rs = bias_resistor(table)
    bias_rs_l = grid((bias_rs / BIAS_SEGMENTS - end_1u) / sheet_1u)
    ladder_ru_l = grid((LADDER_UNIT - end_unit) / sheet_unit)

    low, high = switch_table(folder, "slow")
    ladder_wl = grid(10 * low / SWITCH_RON)
    ladder_wn = grid(10 * high / SWITCH_RON)
    ladder_wp = grid(TG_PMOS_RATIO * ladder_wn)

    limiter, per_um = latch_table(folder, bias_rs_l)
    latch_wn = round(latch_width(limiter, per_um), 1)

    # The H driver's input is part of the HB line, so HB is sized once H is known.
    switches = (ladder_wl, ladder_wn, ladder_wp)
    table = driver_table(folder, switches)
    h_wn = round(driver_width(table["h"]), 1)
    l_wn = round(driver_width(table["l"]), 1)
    h_input = [f"sg13_hv_pmos w={2 * h_wn:g}u l=0.45u", f"sg13_hv_nmos w={h_wn:g}u l=0.45u"]
    table = driver_table(folder, switches, {"hb": h_input})
    hb_wn = round(driver_width(table["hb"]), 1)

    Path(args.out).write_text(
        "* Generated by tools/size.py from the tables in build/size (make size); edit the script, not this file.\n"
        f".param bias_rs_l={bias_rs_l}u\n"
        f".param ladder_ru_w={LADDER_UNIT_WIDTH}u ladder_ru_l={ladder_ru_l}u ladder_wl={ladder_wl}u ladder_wn={ladder_wn}u ladder_wp={ladder_wp}u\n"
        f".param ls_latch_wn={latch_wn:g}u ls_h_wn={h_wn:g}u ls_h_wp={2 * h_wn:g}u ls_hb_wn={hb_wn:g}u ls_hb_wp={2 * hb_wn:g}u "
        f"ls_l_wn={l_wn:g}u ls_l_wp={2 * l_wn:g}u\n")
    print(f"bias RS {bias_rs / 1e3:.2f} kOhm, ladder Ru {LADDER_UNIT / 1e3:.1f} kOhm, "
          f"switch Ron at 10 um {low:.0f} and {high:.0f} Ohm at slow, limiter {limiter * 1e6:.0f} uA at slow")


if __name__ == "__main__":
    main()
