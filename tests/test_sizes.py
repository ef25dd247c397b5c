from pathlib import Path

import pytest

from tools import size

ROOT = Path(__file__).resolve().parents[1]


def test_fresh_sizing_reproduces_the_committed_sizes(tmp_path):
    size.main(["--tables", str(tmp_path / "tables"), "--out", str(tmp_path / "sizes.spice")])
    assert (tmp_path / "sizes.spice").read_text() == (ROOT / "spice/sizes.spice").read_text()


def test_beta_multiplier_resistor_from_a_square_law_table():
    # Square law with no body effect: VGS = VT + sqrt(2 I / beta), so RS = sqrt(2 / (beta I)) (1 - 1/sqrt(K)).
    beta, threshold = 200e-6, 0.6
    table = []
    for step in range(5):
        for millivolts in range(600, 1500):
            vgs = millivolts / 1000
            table.append((vgs, 0.1 * step, 0.5 * beta * (vgs - threshold) ** 2))
    expected = (2 / (beta * size.BIAS_CURRENT)) ** 0.5 * (1 - 1 / size.BIAS_RATIO ** 0.5)
    assert size.bias_resistor(table) == pytest.approx(expected, rel=5e-3)


def test_current_outside_the_table_fails():
    table = [(0.5, 0.0, 1e-9), (0.6, 0.0, 1e-8)]
    try:
        size.vgs_at(table, 1e-6, 0.0)
    except ValueError:
        return
    raise AssertionError("a current outside the table was accepted")


def test_line_fit_recovers_sheet_and_end_resistance():
    slope, end = size.fit_line([20, 40, 80], [20 * 130 + 50, 40 * 130 + 50, 80 * 130 + 50])
    assert (slope, end) == (pytest.approx(130), pytest.approx(50))


def test_latch_width_from_currents():
    # 3.5 x 80 uA over 28 uA/um is 10.0 um exactly, and a hair more rounds up to the next grid step.
    assert size.latch_width(80e-6, 28e-6) == pytest.approx(10.0)
    assert size.latch_width(80.1e-6, 28e-6) == pytest.approx(10.1)


def test_latch_width_refuses_a_missing_current():
    with pytest.raises(ValueError):
        size.latch_width(80e-6, 0.0)


def test_driver_width_from_a_delay_table():
    # Delay = 0.9 ns um / w: the target of 0.25 ns needs 3.6 um, between the 3 and 4 um rows.
    curve = [(width, 0.9e-9 / width) for width in size.DRIVER_WIDTHS]
    assert size.driver_width(curve, 0.25e-9) == pytest.approx(3.6)
    assert size.driver_width(list(reversed(curve)), 0.25e-9) == pytest.approx(3.6)
    assert size.driver_width(curve, 0.45e-9) == pytest.approx(2.0)
    assert size.driver_width(curve, 1e-9) == pytest.approx(1.0)


def test_driver_width_out_of_table_fails():
    curve = [(1, 0.9e-9), (2, 0.45e-9)]
    with pytest.raises(ValueError):
        size.driver_width(curve, 0.25e-9)
    with pytest.raises(ValueError):
        size.driver_width([], 0.25e-9)
