from pathlib import Path

import pytest

from tools import idle

CASES = Path(__file__).parent / "cases"


# WORST CODE
def test_sweep_counts_both_pads_and_skips_half():
    currents = idle.read_sweep(CASES / "idle_sweep.csv")
    assert len(currents) == 256
    assert currents[85] == pytest.approx(100e-6)
    assert currents[200] == pytest.approx(95e-6)
    assert currents[171] == pytest.approx(60e-6)
    assert idle.worst_code(currents) == 85


@pytest.mark.parametrize("currents, worst", [({3: 1e-5, 7: 2e-5}, 7), ({3: 2e-5, 7: 1e-5}, 3)])
def test_worst_code_in_both_orders(currents, worst):
    assert idle.worst_code(currents) == worst
    assert idle.worst_code(dict(reversed(list(currents.items())))) == worst


def test_tie_takes_the_lower_code():
    assert idle.worst_code({171: 5e-5, 85: 5e-5}) == 85


def test_no_codes_fails():
    with pytest.raises(ValueError):
        idle.worst_code({})


# BAD SWEEP FILES
def test_missing_sweep_fails(tmp_path):
    with pytest.raises(OSError):
        idle.read_sweep(tmp_path / "ladder_sweep.csv")


def test_garbled_sweep_fails():
    with pytest.raises(ValueError, match="does not parse"):
        idle.read_sweep(CASES / "idle_sweep_garbled.csv")


def test_missing_code_fails():
    with pytest.raises(ValueError, match="first 150"):
        idle.read_sweep(CASES / "idle_sweep_short.csv")


def test_sweep_without_header_fails(tmp_path):
    path = tmp_path / "ladder_sweep.csv"
    path.write_text("".join((CASES / "idle_sweep.csv").read_text().splitlines(keepends=True)[1:]))
    with pytest.raises(ValueError, match="columns"):
        idle.read_sweep(path)


# IDLE LOG
def test_current_from_log():
    log = "high = -3.7e-04\ncurrent_ua = 438.134\nhigh = -3.6e-04\nfine_current_ua = 431.5\n"
    assert idle.parse_current(log) == {"current_ua": pytest.approx(438.134), "fine_current_ua": pytest.approx(431.5)}


def test_ranges_in_either_order():
    log = "fine_current_ua = 431.5\ncurrent_ua = 438.1\n"
    assert idle.parse_current(log) == {"current_ua": pytest.approx(438.1), "fine_current_ua": pytest.approx(431.5)}


@pytest.mark.parametrize("log", ["", "current_ua = \nfine_current_ua = 1\n", "current_ua = nan\nfine_current_ua = 1\n",
                                 "current_ua = 1\ncurrent_ua = 2\nfine_current_ua = 1\n", "current_ua = 438.1\n",
                                 "fine_current_ua = 431.5\n"])
def test_bad_log_fails(log):
    with pytest.raises(ValueError):
        idle.parse_current(log)


def test_deck_runs_the_chosen_code():
    text = idle.deck("header.spice", "cells.spice", 85)
    assert "code_source value=85 lsb_half=0" in text
    assert ".include header.spice" in text and ".include cells.spice" in text


def test_deck_reads_each_range_after_the_change():
    text = idle.deck("header.spice", "cells.spice", 85)
    assert "Rcmp_en cmp_en 0 200" in text
    change = idle.CHANGE_AT
    standard, fine = idle.WINDOWS["current_ua"], idle.WINDOWS["fine_current_ua"]
    assert standard[1] <= change < fine[0]
    assert f"avg i(v.xsupplies.vvddh) from={fine[0]:g} to={fine[1]:g}" in text
