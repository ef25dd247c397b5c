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

    Path(args.out).write_text(
        "* Generated by tools/size.py from the tables in build/size (make size); edit the script, not this file.\n"
        f".param bias_rs_l={bias_rs_l}u\n"
        f".param ladder_ru_w={LADDER_UNIT_WIDTH}u ladder_ru_l={ladder_ru_l}u ladder_wl={ladder_wl}u ladder_wn={ladder_wn}u ladder_wp={ladder_wp}u\n")
    print(f"bias RS {bias_rs / 1e3:.2f} kOhm, ladder Ru {LADDER_UNIT / 1e3:.1f} kOhm, "
          f"switch Ron at 10 um {low:.0f} and {high:.0f} Ohm at slow")


if __name__ == "__main__":
    main()
