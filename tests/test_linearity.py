import math
import re
import tomllib
from pathlib import Path

import pytest

from tools import linearity

LSB = 8.98e-3
START = 12e-6
DWELL = 2.5e-6


def ideal(weights=None):
    """Levels of all 256 codes of a DAC that adds its bit weights exactly, in LSB."""
    weights = weights or [2**bit for bit in range(8)]
    return {code: 0.40 + LSB * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(256)}


def carry_only(levels):
    return {code: levels[code] for code in linearity.CARRY_CODES}


def write_record(path, levels, sequence, settle=50e-9, tap_ratio=0.5):
    """A record that moves to each code with an exponential settle and holds it to the next edge."""
    lines = ["time v(out) v(xdut.tap)"]
    previous = levels[sequence[0]]
    lines.append(f"0 {previous:.12e} {previous * tap_ratio:.12e}")
    for index, code in enumerate(sequence):
        edge = START + index * DWELL
        for fraction in (1e-3, 0.02, 0.05, 0.1, 0.3, 0.6, 0.999):
            time = edge + fraction * DWELL
            level = levels[code] + (previous - levels[code]) * math.exp(-fraction * DWELL / settle)
            lines.append(f"{time:.12e} {level:.12e} {level * tap_ratio:.12e}")
        previous = levels[code]
    path.write_text("\n".join(lines) + "\n")


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# CARRY STEPS AND SUPERPOSITION
def test_ideal_transfer_has_no_dnl():
    levels = ideal()
    dnl, smallest = linearity.linearity(levels, linearity.carry_steps(carry_only(levels)))
    assert dnl == pytest.approx(0, abs=1e-9)
    assert smallest == pytest.approx(1, abs=1e-9)


def test_wide_step_at_midscale():
    weights = [2**bit for bit in range(8)]
    weights[7] += 0.4
    levels = carry_only(ideal(weights))
    dnl, smallest = linearity.linearity(levels, linearity.carry_steps(levels))
    assert dnl == pytest.approx(1.4 * 255 / 255.4 - 1, rel=1e-6)
    assert smallest == pytest.approx(255 / 255.4, rel=1e-6)


def test_carries_agree_with_the_count_for_a_superposing_dac():
    weights = [1.03, 1.96, 4.05, 7.9, 16.2, 31.7, 64.3, 127.6]
    levels = ideal(weights)
    counted = linearity.linearity(levels, linearity.count_steps(levels))
    carried = linearity.linearity(levels, linearity.carry_steps(carry_only(levels)))
    assert carried == pytest.approx(counted, abs=1e-12)
    assert linearity.superposition_error(levels) == pytest.approx(0, abs=1e-9)
    lsb = sum(weights) / 255
    assert counted == pytest.approx((1 - 0.46 / lsb, 0.46 / lsb), rel=1e-9)


@pytest.mark.parametrize("first, second, wide, narrow", [(0.3, -0.6, 1.3, 0.1), (-0.6, 0.3, 1.9, 0.4)])
def test_worst_step_in_either_order(first, second, wide, narrow):
    weights = [2**bit for bit in range(8)]
    weights[2] += first
    weights[5] += second
    levels = carry_only(ideal(weights))
    dnl, smallest = linearity.linearity(levels, linearity.carry_steps(levels))
    lsb = 254.7 / 255
    assert dnl == pytest.approx(max(wide / lsb - 1, 1 - narrow / lsb), rel=1e-9)
    assert smallest == pytest.approx(narrow / lsb, rel=1e-9)


def test_non_monotonic_step_is_negative():
    weights = [2**bit for bit in range(8)]
    weights[6] -= 1.2
    levels = carry_only(ideal(weights))
    _, smallest = linearity.linearity(levels, linearity.carry_steps(levels))
    assert smallest == pytest.approx(-0.2 / ((255 - 1.2) / 255), rel=1e-9)


def test_superposition_gap_is_found():
    levels = ideal()
    levels[63] += 0.02 * LSB
    assert linearity.superposition_error(levels) == pytest.approx(0.02, rel=1e-6)


def test_falling_transfer_fails():
    levels = {code: -level for code, level in ideal().items()}
    with pytest.raises(ValueError):
        linearity.linearity(levels, linearity.count_steps(levels))


def test_missing_carry_code_fails():
    levels = carry_only(ideal())
    del levels[64]
    with pytest.raises(ValueError):
        linearity.carry_steps(levels)


def test_missing_count_code_fails():
    levels = ideal()
    del levels[200]
    with pytest.raises(ValueError):
        linearity.count_steps(levels)


# RECORDS
def test_carry_record_is_read_at_the_end_of_each_dwell(tmp_path, capsys):
    weights = [2**bit for bit in range(8)]
    weights[7] += 0.25
    write_record(tmp_path / "carry.txt", ideal(weights), linearity.SEQUENCES["carry"], tap_ratio=0.4999)
    linearity.main([str(tmp_path / "carry.txt"), "--sequence", "carry", "--start", "12e-6", "--dwell", "2.5e-6"])
    figures = printed(capsys)
    assert figures["dnl_lsb"] == pytest.approx(1.25 * 255 / 255.25 - 1, abs=2e-5)
    assert figures["min_step_lsb"] == pytest.approx(255 / 255.25, abs=2e-5)
    assert figures["divider_ratio"] == pytest.approx(1 / 0.4999, rel=1e-6)
    assert figures["drift_lsb"] < 1e-6


def write_points(path, levels, taps=None, extra=""):
    """A run log with one "level" line a code, each level split into millivolts and a rest."""
    lines = ["Circuit: * run at tt", "Note: lines that are not levels are passed over"]
    for code, level in levels.items():
        tap = (taps or {}).get(code, level / 2)
        lines.append(f"level {code} {math.floor(1000 * level)} {level - math.floor(1000 * level) / 1000:.6g} {math.floor(1000 * tap)} {tap - math.floor(1000 * tap) / 1000:.6g}")
    path.write_text("\n".join(lines) + "\n" + extra)


def test_points_print_both_estimates(tmp_path, capsys):
    levels = ideal()
    levels[100] += 0.3 * LSB
    write_points(tmp_path / "run.log", levels)
    linearity.main([str(tmp_path / "run.log"), "--sequence", "points"])
    figures = printed(capsys)
    assert figures["dnl_lsb"] == pytest.approx(0.3, abs=2e-5)
    assert figures["min_step_lsb"] == pytest.approx(0.7, abs=2e-5)
    assert figures["dnl_carry_lsb"] == pytest.approx(0, abs=2e-5)
    assert figures["min_step_carry_lsb"] == pytest.approx(1, abs=2e-5)
    assert figures["dnl_gap_lsb"] == pytest.approx(0.3, abs=2e-5)
    assert figures["step_gap_lsb"] == pytest.approx(0.3, abs=2e-5)
    assert figures["divider_ratio"] == pytest.approx(2, rel=1e-6)


def test_points_keep_the_digits_below_a_millivolt(tmp_path):
    levels = {code: 0.40 + 1.234567e-7 * code for code in range(256)}
    write_points(tmp_path / "run.log", levels)
    read, _ = linearity.read_points(tmp_path / "run.log")
    assert read[255] == pytest.approx(levels[255], abs=1e-9)


def test_points_with_a_code_missing_fail(tmp_path):
    levels = ideal()
    del levels[77]
    write_points(tmp_path / "run.log", levels)
    with pytest.raises(ValueError, match="missing"):
        linearity.main([str(tmp_path / "run.log"), "--sequence", "points"])


def test_points_from_the_transient_fallback_fail(tmp_path):
    write_points(tmp_path / "run.log", ideal(), extra="Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(ValueError, match="transient"):
        linearity.main([str(tmp_path / "run.log"), "--sequence", "points"])


@pytest.mark.parametrize("garbage", ["level 12 400 nan-ish 200 0", "level 12", "level 12 400 0.0001", "level 12.5 400 0 200 0", "level 300 400 0 200 0", "level 3 400 0 200 0"])
def test_garbled_or_repeated_level_fails(tmp_path, garbage):
    write_points(tmp_path / "run.log", ideal(), extra=garbage + "\n")
    with pytest.raises(ValueError):
        linearity.main([str(tmp_path / "run.log"), "--sequence", "points"])


def test_level_that_is_still_moving_fails(tmp_path):
    write_record(tmp_path / "slow.txt", ideal(), linearity.SEQUENCES["carry"], settle=0.5e-6)
    with pytest.raises(ValueError, match="moves"):
        linearity.main([str(tmp_path / "slow.txt"), "--sequence", "carry", "--start", "12e-6", "--dwell", "2.5e-6"])


def test_record_too_short_fails(tmp_path):
    write_record(tmp_path / "short.txt", ideal(), linearity.SEQUENCES["carry"][:-1])
    with pytest.raises(ValueError):
        linearity.main([str(tmp_path / "short.txt"), "--sequence", "carry", "--start", "12e-6", "--dwell", "2.5e-6"])


@pytest.mark.parametrize("garbage", ["1.0e-5 nan-ish", "1.0e-5 nan 0.2", "1.0e-5 0.4"])
def test_garbled_line_fails(tmp_path, garbage):
    write_record(tmp_path / "carry.txt", ideal(), linearity.SEQUENCES["carry"])
    text = (tmp_path / "carry.txt").read_text().replace("\n", f"\n{garbage}\n", 1)
    (tmp_path / "carry.txt").write_text(text)
    with pytest.raises(ValueError):
        linearity.main([str(tmp_path / "carry.txt"), "--sequence", "carry", "--start", "12e-6", "--dwell", "2.5e-6"])


def test_missing_header_fails(tmp_path):
    (tmp_path / "carry.txt").write_text("0 0.4 0.2\n1e-6 0.4 0.2\n")
    with pytest.raises(ValueError):
        linearity.main([str(tmp_path / "carry.txt"), "--sequence", "carry", "--start", "0", "--dwell", "1e-9"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        linearity.main([str(tmp_path / "absent.txt"), "--sequence", "carry", "--start", "0", "--dwell", "1e-6"])


# BENCHES
ROOT = Path(__file__).resolve().parent.parent
SCALE = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


def deck_sources(name):
    """Parameters, and the bit sources of the code pins as functions of time, of a bench deck."""
    text = re.sub(r"\n\+", " ", (ROOT / "benches" / name).read_text())
    params = {key: float(number) * SCALE[unit] for key, number, unit in re.findall(r"(\w+)=([\d.]+)([pnu]?)\b", re.search(r"(?m)^\.param (.*)$", text)[1])}
    params["vdd"] = 1.0

    def value(token):
        return eval(token.strip("{}"), {}, dict(params))

    bits = {}
    for bit, kind, body in re.findall(r"(?m)^Vb(\d) s\d 0 (pwl|pulse)\((.*)\)$", text):
        numbers = [value(token) for token in re.findall(r"\{[^}]*\}|\S+", body)]
        if kind == "pwl":
            points = list(zip(numbers[::2], numbers[1::2]))
            bits[int(bit)] = lambda time, points=points: [level for at, level in points if at <= time][-1]
        else:
            low, high, delay, rise, fall, width, period = numbers
            bits[int(bit)] = lambda time, n=numbers: high if time >= n[2] and (time - n[2]) % n[6] < n[3] + n[5] else low
    return params, bits, float(re.search(r"(?m)^\.?tran \S+ ([\d.]+)u", text)[1]) * 1e-6


def post_arguments(bench):
    with open(ROOT / "signoff" / "venbia.toml", "rb") as handle:
        entry = next(entry for entry in tomllib.load(handle)["bench"] if entry["name"] == bench)
    words = entry["post"].split()
    return {key: words[words.index(f"--{key}") + 1] for key in ("sequence", "start", "dwell")}


@pytest.mark.parametrize("deck, bench", [("linearity.sp", "linearity")])
def test_bench_applies_the_sequence_that_its_post_reads(deck, bench):
    params, bits, stop = deck_sources(deck)
    arguments = post_arguments(bench)
    start, dwell = float(arguments["start"]), float(arguments["dwell"])
    assert (start, dwell) == pytest.approx((params["start"], params["dwell"]), rel=1e-9)
    sequence = linearity.SEQUENCES[arguments["sequence"]]
    assert sorted(bits) == list(range(8))
    for index, code in enumerate(sequence):
        for fraction in (0.75 - linearity.READ_AHEAD, 1 - linearity.READ_AHEAD):
            time = start + (index + fraction) * dwell
            assert sum(int(bits[bit](time) > 0.5) << bit for bit in range(8)) == code
    assert stop >= start + len(sequence) * dwell
