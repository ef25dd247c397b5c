import math
from pathlib import Path

import numpy as np
import pytest

from tools import linearity, plots

CASES = Path(__file__).parent / "cases"
LSB = plots.LSB


def ideal(weights=None):
    weights = weights or [2**bit for bit in range(8)]
    return {code: 0.40 + LSB * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(256)}


# DNL
def test_ideal_transfer_has_no_dnl():
    levels = ideal()
    assert np.max(np.abs(plots.dnl_of(levels, linearity.count_steps(levels)))) == pytest.approx(0, abs=1e-9)


def test_wide_midscale_step_lands_on_code_128():
    weights = [2**bit for bit in range(8)]
    weights[7] += 0.4
    levels = ideal(weights)
    dnl = plots.dnl_of(levels, linearity.count_steps(levels))
    assert dnl[127] == pytest.approx(1.4 * 255 / 255.4 - 1, rel=1e-9)
    assert dnl[126] == pytest.approx(255 / 255.4 - 1, rel=1e-9)
    assert np.max(np.abs(dnl)) == pytest.approx(linearity.linearity(levels, linearity.count_steps(levels))[0], rel=1e-12)


def test_falling_transfer_fails():
    levels = {code: -level for code, level in ideal().items()}
    with pytest.raises(ValueError):
        plots.dnl_of(levels, linearity.count_steps(levels))


def test_short_step_list_fails():
    levels = ideal()
    with pytest.raises(ValueError):
        plots.dnl_of(levels, linearity.count_steps(levels)[:-1])


# SETTLED LEVEL AND BAND
def test_average_of_a_ramp_between_record_points():
    time = np.array([0.0, 0.25, 0.5, 1.0])
    assert plots.time_average(time, 3 * time + 1, 0.1, 0.7) == pytest.approx(3 * 0.4 + 1, rel=1e-12)


def test_average_outside_the_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        plots.time_average(time, time, 0.5, 1.2)


@pytest.mark.parametrize("sign", [1, -1])
def test_exponential_enters_the_band_at_its_time_constant_times_ln10(sign):
    time = np.linspace(0, 10e-6, 20001)
    values = 1.5 + sign * 10e-3 * np.exp(-time / 1e-6)
    assert plots.last_crossing(time, values, 1.5, 1e-3) == pytest.approx(math.log(10) * 1e-6, rel=1e-4)


def test_last_of_several_crossings_counts():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = 2.0 + 1e-3 * np.array([0.0, 5.0, -3.0, 0.5, 0.0])
    assert plots.last_crossing(time, values, 2.0, 1e-3) == pytest.approx(2.8, rel=1e-9)
    assert plots.last_crossing(time, 4.0 - values, 2.0, 1e-3) == pytest.approx(2.8, rel=1e-9)


def test_record_that_ends_outside_the_band_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        plots.last_crossing(time, 5e-3 * np.exp(-time), 0.0, 1e-3)


def test_record_that_never_leaves_the_band_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        plots.last_crossing(time, 0.5e-3 * time, 0.0, 1e-3)


# LOOP CROSSOVER
def loop_record(gain, poles):
    frequency = np.logspace(1, 8, 2801)
    loop = gain * np.prod([1 / (1 + 1j * frequency / pole) for pole in poles], axis=0)
    return frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def test_single_pole_crosses_at_its_gain_bandwidth():
    frequency, gain_db, phase_deg = loop_record(1000, [1e3])
    unity, phase = plots.crossover(frequency, gain_db, phase_deg)
    assert unity == pytest.approx(1e3 * math.sqrt(1000**2 - 1), rel=1e-3)
    assert 180 + phase == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1000**2 - 1))), abs=0.01)


def test_second_pole_sets_the_margin():
    frequency, gain_db, phase_deg = loop_record(1e4, [100, 2e6])
    unity, phase = plots.crossover(frequency, gain_db, phase_deg)
    # Exact crossover of the two-pole loop, by bisection on |loop| = 1.
    low, high = 1e5, 1e7
    for _ in range(100):
        middle = math.sqrt(low * high)
        magnitude = 1e4 / abs((1 + 1j * middle / 100) * (1 + 1j * middle / 2e6))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 100) + math.atan(low / 2e6))
    assert unity == pytest.approx(low, rel=1e-3)
    assert 180 + phase == pytest.approx(expected, abs=0.05)
    assert 60 < expected < 70


def test_loop_below_unity_fails():
    frequency, gain_db, phase_deg = loop_record(0.5, [1e3])
    with pytest.raises(ValueError):
        plots.crossover(frequency, gain_db, phase_deg)


# TRIM SEARCH REPLAY
def search_record(target, end=109e-6, step=0.25e-6):
    """OUT and DONE of an ideal search for a target at OUT, and the words that it tries and holds."""
    first = end - plots.BITS * plots.TRIAL
    word, kept, words = 256, 0, []
    for trial in range(plots.BITS):
        words.append(word)
        bit = 1 << (plots.BITS - 1 - trial)
        kept = word & ~bit if 0.40 + word * LSB / 2 > target else word
        word = kept | bit >> 1
    held = 2 * min((kept + 1) >> 1, 255)
    time = np.arange(0, end + 2 * plots.TRIAL, step)
    out = np.full(time.shape, 0.40)
    for trial, tried in enumerate(words):
        out[time >= first + trial * plots.TRIAL] = 0.40 + tried * LSB / 2
    out[time >= end] = 0.40 + held * LSB / 2
    done = np.where(time >= end, 1.2, 0.0)
    return time, out, done, words, held


@pytest.mark.parametrize("target_word, held", [(300.3, 300), (301.6, 302), (77.2, 78), (511.5, 510)])
def test_replay_finds_every_trial_word(target_word, held):
    time, out, done, words, expected_held = search_record(0.40 + target_word * LSB / 2)
    assert expected_held == held
    steps = plots.search_words(time, out, done)
    assert [word for _, word in steps] == [0, 0, *words, held]
    assert steps[1][0] == pytest.approx(109e-6 - 10 * plots.TRIAL, abs=0.25e-6)
    assert steps[-1][0] == pytest.approx(109e-6, abs=0.25e-6)


def test_replay_of_a_known_search():
    time, out, done, _, _ = search_record(0.40 + 300.3 * LSB / 2)
    steps = plots.search_words(time, out, done)
    assert [word for _, word in steps][2:] == [256, 384, 320, 288, 304, 296, 300, 302, 301, 300]


def test_search_without_done_fails():
    time, out, done, _, _ = search_record(1.0)
    with pytest.raises(ValueError):
        plots.search_words(time, out, 0 * done)


def test_search_that_does_not_step_fails():
    time, out, done, _, _ = search_record(1.0)
    with pytest.raises(ValueError):
        plots.search_words(time, np.full(time.shape, 1.0), done)


def test_search_cut_by_the_record_fails():
    time, out, done, _, _ = search_record(1.0)
    keep = time < 112e-6
    with pytest.raises(ValueError):
        plots.search_words(time[keep], out[keep], done[keep])


# RECORDS AND PRINTED FIGURES
def test_wrdata_pairs_are_read(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" 1e-9  0.4  1e-9  1.2 \n 2e-9  0.5  2e-9  0.0 \n")
    scale, (out, done) = plots.read_wrdata(path, 2)
    assert list(scale) == [1e-9, 2e-9] and list(out) == [0.4, 0.5] and list(done) == [1.2, 0.0]


def test_garbled_wrdata_fails():
    with pytest.raises(ValueError):
        plots.read_wrdata(CASES / "plots_loop_garbled.txt", 2)


def test_short_wrdata_row_fails():
    with pytest.raises(ValueError):
        plots.read_wrdata(CASES / "plots_settling_short_row.txt", 3)


def test_wrdata_with_other_vector_count_fails():
    with pytest.raises(ValueError):
        plots.read_wrdata(CASES / "plots_settling_short_row.txt", 2)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(OSError):
        plots.read_wrdata(tmp_path / "absent.txt", 1)


def test_wrdata_with_unequal_scales_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" 1e-9  0.4  1e-9  1.2 \n 2e-9  0.5  3e-9  0.0 \n")
    with pytest.raises(ValueError):
        plots.read_wrdata(path, 2)


def test_wrdata_with_falling_scale_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" 2e-9  0.4 \n 1e-9  0.5 \n")
    with pytest.raises(ValueError):
        plots.read_wrdata(path, 1)


def test_printed_figures():
    log = CASES / "plots_settling_run.log"
    assert plots.printed_once(log, "final0") == pytest.approx(0.4001157)
    assert plots.printed_once(log, "settle_us") == pytest.approx(0.6045)
    assert plots.printed(log, "leave0") == [2.058907e-05, 2.058911e-05]


def test_first_pass_of_a_two_pass_deck(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("fired = 2.0e-05\nfine_settle_us = 0.6\nfired = 2.1e-05\n")
    assert plots.printed_first_pass(log, "fired") == pytest.approx(2.0e-05)
    log.write_text("fired = 2.0e-05\nfired = 2.1e-05\nfired = 2.2e-05\n")
    with pytest.raises(ValueError):
        plots.printed_first_pass(log, "fired")


@pytest.mark.parametrize("name", ["leave0", "fired", "final128"])
def test_repeated_garbled_or_missing_figure_fails(name):
    with pytest.raises(ValueError):
        plots.printed_once(CASES / "plots_settling_run.log", name)


def test_disagreement_with_the_run_fails():
    plots.agree("figure", 0.6045, 0.6046, 1e-3)
    with pytest.raises(ValueError):
        plots.agree("figure", 0.6045, 0.6065, 1e-3)


# LOOP RECORDS OF BOTH RANGES
def write_loop_run(folder, gains, phase_lines=None):
    """A loop run folder: one record a range and code, and the phases that the run printed."""
    phases = []
    for fine, gain in enumerate(gains):
        for code in plots.LOOP_CODES:
            frequency, gain_db, phase_deg = loop_record(gain, [100, 2e6])
            np.savetxt(folder / f"loop_{fine}_{code}.txt", np.column_stack([frequency, gain_db, frequency, phase_deg]))
            phases.append(plots.crossover(frequency, gain_db, phase_deg)[1])
    lines = phase_lines if phase_lines is not None else [f"phase_deg = {phase:.6e}" for phase in phases]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_loop_corner_reads_the_fine_range_after_the_standard_range(tmp_path):
    write_loop_run(tmp_path, [1e4, 4e4])
    standard = plots.loop_corner(tmp_path, 0)
    fine = plots.loop_corner(tmp_path, 1)
    assert fine[255][3] > 2 * standard[255][3]
    assert standard[0][4] > fine[0][4]


def test_loop_corner_of_one_range_only_fails(tmp_path):
    write_loop_run(tmp_path, [1e4, 4e4], phase_lines=["phase_deg = -100", "phase_deg = -101"])
    with pytest.raises(ValueError):
        plots.loop_corner(tmp_path, 0)


def test_loop_corner_with_swapped_ranges_fails(tmp_path):
    write_loop_run(tmp_path, [1e4, 4e4])
    lines = (tmp_path / "run.log").read_text().splitlines()
    (tmp_path / "run.log").write_text("\n".join(lines[2:] + lines[:2]) + "\n")
    with pytest.raises(ValueError):
        plots.loop_corner(tmp_path, 0)
