from pathlib import Path

import pytest

from tools import ladder_sweep

CASES = Path(__file__).parent / "cases"
VDDH = 3.3


# WORDS AND GATE LEVELS
def test_named_and_listed_words():
    assert ladder_sweep.parse_words("even") == list(range(0, 512, 2))
    assert len(ladder_sweep.parse_words("all")) == 512
    assert ladder_sweep.parse_words("0-3,8,511") == [0, 1, 2, 3, 8, 511]


@pytest.mark.parametrize("text", ["5-2", "512", "0-600", "1,1", "x", "3-"])
def test_bad_words_fail(text):
    with pytest.raises(ValueError):
        ladder_sweep.parse_words(text)


def test_one_bit_drives_its_own_section():
    levels = ladder_sweep.gate_levels(ladder_sweep.code_word(1), VDDH)
    assert (levels["vh1"], levels["vhb1"], levels["vl1"]) == (VDDH, 0.0, 0.0)
    for section in (0, 2, 8):
        assert (levels[f"vh{section}"], levels[f"vhb{section}"], levels[f"vl{section}"]) == (0.0, VDDH, VDDH)


def test_half_is_bit_zero():
    levels = ladder_sweep.gate_levels(1, VDDH)
    assert levels["vh0"] == VDDH and levels["vl0"] == 0.0 and levels["vl1"] == VDDH


def test_deck_alters_only_the_sections_that_change():
    text = ladder_sweep.deck("header.spice", "cells.spice", [0, 256, 257], VDDH, "record.txt")
    assert text.count("\nop\n") == 3
    assert "alter vh8 dc=3.3" in text and "alter vl8 dc=0.0" in text
    assert "alter vh0 dc=3.3" in text
    assert "alter vh1" not in text


# NETLIST AND LOG CHECKS
def test_extracted_ladder_passes():
    ladder_sweep.check_extracted(CASES / "ladder_sweep_extracted.spice")


def test_schematic_ladder_fails():
    with pytest.raises(ValueError, match="not the extracted"):
        ladder_sweep.check_extracted(CASES / "ladder_sweep_schematic.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        ladder_sweep.check_extracted(tmp_path / "none.spice")


def test_transient_fallback_fails():
    with pytest.raises(RuntimeError, match="Transient op"):
        ladder_sweep.check_log((CASES / "ladder_sweep_fallback.log").read_text())


def test_stepping_after_a_singular_matrix_passes():
    ladder_sweep.check_log("Warning: singular matrix:  check node n.xbuf.xrz.nr1#i2\n"
                           "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_stopped_transient_fails():
    with pytest.raises(RuntimeError, match="(?i)timestep too small"):
        ladder_sweep.check_log("doAnalyses: TRAN:  Timestep too small; time = 7.0e-05\n")


# RECORD AND CSV
def test_record_reads_words_and_currents():
    rows = ladder_sweep.read_record(CASES / "ladder_sweep_record.txt", [0, 1, 2])
    word, out, refh, refl, *nodes = rows[1]
    assert word == 1
    assert out == pytest.approx(0.2024305205)
    assert refh == pytest.approx(1.7553437373e-05) and refl == pytest.approx(1.7553437348e-05)
    assert nodes[0] == pytest.approx(1.35 - 10 * refh, abs=1e-9)


def test_record_missing_a_word_fails():
    with pytest.raises(ValueError, match="3 operating points for 4 words"):
        ladder_sweep.read_record(CASES / "ladder_sweep_record.txt", [0, 1, 2, 3])


def test_record_out_of_order_fails():
    with pytest.raises(ValueError, match="out of order"):
        ladder_sweep.read_record(CASES / "ladder_sweep_record.txt", [1, 0, 2])


def test_garbled_record_fails():
    with pytest.raises(ValueError, match="columns"):
        ladder_sweep.read_record(CASES / "ladder_sweep_garbled.txt", [0, 1, 2])


def test_csv_round_trip_and_garbled(tmp_path):
    path = tmp_path / "sweep.csv"
    ladder_sweep.write_csv(path, [(0, 0.2, 1e-13, 1e-13), (2, 0.2045, 1.8e-5, 1.8e-5)])
    assert ladder_sweep.read_csv(path)[1] == (2, 0.2045, 1.8e-5, 1.8e-5)
    path.write_text(path.read_text().replace("2.045000000000e-01", "nan"))
    with pytest.raises(ValueError):
        ladder_sweep.read_csv(path)
    path.write_text("word,out_v\n0,0.2\n")
    with pytest.raises(ValueError, match="columns"):
        ladder_sweep.read_csv(path)


# 256-CODE TRANSFER
def rows_of(levels):
    return [(2 * code, level, 0.0, 0.0) for code, level in enumerate(levels)]


def test_ideal_ladder_has_no_dnl():
    dnl, smallest = ladder_sweep.transfer_linearity(rows_of([0.2 + 4.5e-3 * code for code in range(256)]))
    assert dnl == pytest.approx(0, abs=1e-9) and smallest == pytest.approx(1, abs=1e-9)


def test_wide_carry_and_odd_words_ignored():
    levels = [0.2 + 4.5e-3 * code + (0.5 * 4.5e-3 if code >= 128 else 0) for code in range(256)]
    rows = rows_of(levels) + [(255, 9.9, 0.0, 0.0)]
    dnl, smallest = ladder_sweep.transfer_linearity(rows)
    lsb = (levels[255] - levels[0]) / 255
    assert smallest == pytest.approx(4.5e-3 / lsb)
    assert dnl == pytest.approx(1.5 * 4.5e-3 / lsb - 1)


def test_missing_code_fails():
    with pytest.raises(ValueError, match="missing"):
        ladder_sweep.transfer_linearity(rows_of([0.2 + 4.5e-3 * code for code in range(255)]))
