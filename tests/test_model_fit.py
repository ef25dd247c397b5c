import math
from pathlib import Path

import numpy as np
import pytest

from tools import model_fit

CASES = Path(__file__).parent / "cases"
UNIT = 20e3
SWITCH = 80.0


def binary_ladder(switch=SWITCH):
    """An R-2R ladder whose legs, with their switches, are exactly twice the series arms."""
    return model_fit.Ladder(r_term=2 * UNIT, ron_term=switch, r_series=[UNIT + switch / 2] * 8,
                            r_leg=[2 * UNIT] * 9, ron_h=[switch] * 9, ron_l=[switch] * 9)


def spread_ladder():
    rng = np.random.default_rng(7)
    return model_fit.Ladder(r_term=2 * UNIT * (1 + 0.01 * rng.standard_normal()), ron_term=110.0,
                            r_series=list(UNIT * (1 + 0.01 * rng.standard_normal(8))),
                            r_leg=list(2 * UNIT * (1 + 0.01 * rng.standard_normal(9))),
                            ron_h=list(77 * (1 + 0.05 * rng.standard_normal(9))),
                            ron_l=list(108 * (1 + 0.05 * rng.standard_normal(9))))


def sweep_of(ladder, words):
    nodes, currents = {}, {}
    for word in words:
        voltage = model_fit.solve_ladder(ladder, word)
        nodes[word] = voltage
        currents[word] = ((1.35 - voltage["vrefh"]) / 10, (voltage["vrefl"] - 0.20) / 10)
    return nodes, currents


# LADDER NETWORK
@pytest.mark.parametrize("word", [0, 1, 2, 3, 128, 255, 256, 300, 511])
def test_binary_ladder_gives_exact_weights(word):
    out = model_fit.ladder_output(binary_ladder(), word, pad=1e-9)
    assert out == pytest.approx(0.20 + 1.15 * word / 512, abs=1e-9)


def test_msb_and_lsb_are_not_swapped():
    ladder = binary_ladder()
    high = model_fit.ladder_output(ladder, 256, pad=1e-9) - 0.20
    low = model_fit.ladder_output(ladder, 1, pad=1e-9) - 0.20
    assert high == pytest.approx(256 * low, rel=1e-9)


def test_doubled_leg_moves_its_weight():
    ladder = binary_ladder()
    ladder.r_leg[8] *= 2
    assert model_fit.ladder_output(ladder, 256, pad=1e-9) < 0.20 + 1.15 * 256 / 512 - 0.05


def superposition_gap(ladder):
    def out(word):
        return model_fit.ladder_output(ladder, word, pad=1e-9)
    return out(255 * 2) - out(0) - sum(out(2 ** bit) - out(0) for bit in range(1, 9))


def test_unequal_switch_states_break_superposition():
    assert abs(superposition_gap(binary_ladder())) < 1e-12
    ladder = binary_ladder()
    ladder.ron_h = [2 * SWITCH] * 9
    assert abs(superposition_gap(ladder)) > 1e-5


# NETWORK FIT
def test_fit_recovers_the_network():
    truth = spread_ladder()
    nodes, currents = sweep_of(truth, range(0, 512, 7))
    fitted = model_fit.fit_ladder(nodes, currents)
    for name, value in truth.card().items():
        assert fitted.card()[name] == pytest.approx(value, rel=1e-6), name


def test_fit_needs_half_in_both_states():
    nodes, currents = sweep_of(spread_ladder(), range(0, 512, 2))
    with pytest.raises(ValueError, match="ron_h0"):
        model_fit.fit_ladder(nodes, currents)


def test_fit_with_reversed_currents_fails():
    nodes, currents = sweep_of(spread_ladder(), range(0, 512, 7))
    reversed_currents = {word: (-refh, -refl) for word, (refh, refl) in currents.items()}
    with pytest.raises(ValueError, match="no positive resistance"):
        model_fit.fit_ladder(nodes, reversed_currents)


# BUFFER
def test_pole_fit_recovers_known_response():
    frequency = np.logspace(1, 8, 141)
    s = 2j * math.pi * frequency
    gain = 1.2e4 * (1 + s / (2 * math.pi * 15e6)) / ((1 + s / (2 * math.pi * 160)) * (1 + s / (2 * math.pi * 3.5e6)))
    a0, fp1, fp2, fz = model_fit.fit_poles(frequency, gain)
    assert (a0, fp1, fp2, fz) == pytest.approx((1.2e4, 160, 3.5e6, 15e6), rel=1e-4)


def test_pole_fit_rejects_garbage():
    with pytest.raises(ValueError):
        model_fit.fit_poles([1, 2, 3], [1, 2, 3])


def buffer(**changes):
    values = dict(a0=1e9, fp1=100, fp2=5e6, fz=20e6, vos=0.0, slew_rate=4e6, i_source=200e-6,
                  i_sink=10e-3, ratio=2.0, r_divider=50e3)
    values.update(changes)
    return model_fit.Buffer(**values)


def test_closed_loop_gain_and_offset_sign():
    assert model_fit.closed_loop(buffer(), 0.775) == pytest.approx(1.55, abs=1e-6)
    assert model_fit.closed_loop(buffer(vos=1e-3), 0.775) == pytest.approx(1.548, abs=1e-6)
    assert model_fit.closed_loop(buffer(a0=1e3), 1.35) == pytest.approx(2.7 * 1e3 / (1e3 + 2), abs=2e-5)


def test_closed_loop_stops_at_the_source_limit():
    out = model_fit.closed_loop(buffer(i_source=40e-6), 1.35)
    assert out == pytest.approx(40e-6 * 50e3, rel=1e-3)


def test_buffer_fit_from_block_runs():
    fitted = model_fit.fit_buffer((CASES / "model_fit_buffer.log").read_text(), CASES / "model_fit_open_loop.txt")
    assert 20 * math.log10(fitted.a0) == pytest.approx(82, abs=3)
    assert fitted.fp1 < 1e3 < 1e6 < fitted.fp2 < fitted.fz
    assert fitted.ratio == pytest.approx(2, abs=1e-4)
    assert fitted.r_divider == pytest.approx(49.6e3, rel=0.01)
    assert fitted.i_source == pytest.approx(149.49141445e-6 + 1.0 / fitted.r_divider, rel=1e-6)
    assert fitted.i_sink == pytest.approx(15.5e-3, rel=0.01)
    assert abs(fitted.vos) < 0.2e-3


def test_buffer_log_with_a_value_missing_or_twice_fails():
    log = (CASES / "model_fit_buffer.log").read_text()
    with pytest.raises(RuntimeError, match="sink_a printed 0 times"):
        model_fit.fit_buffer(log.replace("sink_a", "sunk_a"), CASES / "model_fit_open_loop.txt")
    with pytest.raises(RuntimeError, match="printed 2 times"):
        model_fit.fit_buffer(log + "out0 = 4.0e-01\n", CASES / "model_fit_open_loop.txt")
    with pytest.raises(RuntimeError, match="not a number"):
        model_fit.fit_buffer(log.replace("out1 = 1.5499369429e+00", "out1 = 1.5.4"), CASES / "model_fit_open_loop.txt")


def test_buffer_without_its_open_loop_record_fails(tmp_path):
    with pytest.raises(OSError):
        model_fit.fit_buffer((CASES / "model_fit_buffer.log").read_text(), tmp_path / "none.txt")


# COMPARISON
def test_largest_error_in_both_orders():
    assert model_fit.largest_error({0: 0.4, 255: 2.69}, {0: 0.4005, 255: 2.692}) == pytest.approx((0.002, 255))
    assert model_fit.largest_error({0: 0.4, 255: 2.69}, {0: 0.402, 255: 2.6905}) == pytest.approx((0.002, 0))
    assert model_fit.largest_error({0: 0.4}, {0: 0.399})[0] == pytest.approx(0.001)


def test_comparison_with_other_codes_fails():
    with pytest.raises(ValueError):
        model_fit.largest_error({0: 0.4, 1: 0.41}, {0: 0.4})


def write_count(path, levels, settle=50e-9, creep=0.0):
    lines = ["time v(out) v(xdut.tap)"]
    previous = levels[0]
    lines.append(f"0 {previous:.12e} {previous / 2:.12e}")
    for index, level in enumerate(levels):
        edge = model_fit.START + index * model_fit.DWELL
        for fraction in (1e-3, 0.05, 0.2, 0.5, 0.7, 0.8, 0.9, 0.999):
            value = level + (previous - level) * math.exp(-fraction * model_fit.DWELL / settle) + creep * fraction
            lines.append(f"{edge + fraction * model_fit.DWELL:.12e} {value:.12e} {value / 2:.12e}")
        previous = level
    path.write_text("\n".join(lines) + "\n")


def test_macro_levels_read_each_dwell(tmp_path):
    codes = [0, 64, 255]
    write_count(tmp_path / "count.txt", [0.4, 0.975, 2.69])
    levels, moving = model_fit.macro_levels(tmp_path / "count.txt", codes)
    assert [levels[code] for code in codes] == pytest.approx([0.4, 0.975, 2.69], abs=1e-9)
    assert moving < 1e-9


def test_macro_level_still_moving_fails(tmp_path):
    write_count(tmp_path / "count.txt", [0.4, 0.975, 2.69], creep=2e-3)
    with pytest.raises(ValueError, match="moves"):
        model_fit.macro_levels(tmp_path / "count.txt", [0, 64, 255])


def test_model_record_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text(" 0 0 0.4\n 0 255 2.69\n")
    assert model_fit.read_model_record(path, [0, 255]) == {0: 0.4, 255: 2.69}
    with pytest.raises(ValueError, match="2 codes for 3"):
        model_fit.read_model_record(path, [0, 128, 255])
    path.write_text(" 0 0 0.4\n 0 255\n")
    with pytest.raises(ValueError, match="parse"):
        model_fit.read_model_record(path, [0, 255])
