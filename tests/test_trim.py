from pathlib import Path

import pytest

from tools import trim

CASES = Path(__file__).parent / "cases"
LSB = trim.LSB


def channel(anode, number=1):
    return trim.Channel(number=number, breakdown=28.0 - 2.0 - anode, anode=anode, target=anode / 2)


# VOLTAGE TO TARGET
def test_anode_and_target_of_a_known_channel():
    bias, overvoltage, channels = trim.read_channels(CASES / "trim_channels.toml", 16)
    assert (bias, overvoltage) == (28.0, 2.0)
    first = channels[0]
    assert first.breakdown == pytest.approx(24.62)
    assert first.anode == pytest.approx(28.0 - 24.62 - 2.0)
    assert first.target == pytest.approx(0.69)


def test_a_higher_breakdown_lowers_the_anode():
    assert trim.anode_voltage(28.0, 25.0, 2.0) == pytest.approx(1.0)
    assert trim.anode_voltage(28.0, 24.0, 2.0) == pytest.approx(2.0)
    assert trim.anode_voltage(28.0, 24.0, 2.5) == pytest.approx(1.5)


def test_both_range_ends_are_accepted():
    _, _, channels = trim.read_channels(CASES / "trim_ends.toml", 2)
    assert channels[0].target == pytest.approx(0.20)
    assert channels[1].target == pytest.approx(1.3455)


@pytest.mark.parametrize("name, channel", [("trim_below.toml", 2), ("trim_above.toml", 1)])
def test_a_target_outside_the_range_is_refused(name, channel):
    with pytest.raises(trim.InputError, match=f"channel {channel}: TARGET .* outside"):
        trim.read_channels(CASES / name, 2)


# BAD INPUT
@pytest.mark.parametrize("name, message", [
    ("trim_not_number.toml", "channel 2: breakdown voltage '24.6O' is not a number"),
    ("trim_empty_value.toml", "not a valid trim file"),
    ("trim_missing_channel.toml", "channel 2 has no breakdown voltage"),
    ("trim_no_bias.toml", "no cathode_bias_v"),
    ("trim_absent.toml", "No such file"),
])
def test_bad_files_are_refused(name, message):
    with pytest.raises(trim.InputError, match=message):
        trim.read_channels(CASES / name, 2)


def test_a_count_that_does_not_match_the_file_is_refused():
    with pytest.raises(trim.InputError, match="holds 16 channels, and 17 were asked for"):
        trim.read_channels(CASES / "trim_channels.toml", 17)
    with pytest.raises(trim.InputError, match="holds 16 channels, and 15 were asked for"):
        trim.read_channels(CASES / "trim_channels.toml", 15)


def test_a_refused_run_writes_nothing(tmp_path, capsys):
    out = tmp_path / "trim"
    code = trim.main(["--cases", str(CASES / "trim_channels.toml"), "--channels", "17", "run",
                      "--fits", str(tmp_path / "fits"), "--out", str(out)])
    assert code == 2
    assert "17 were asked for" in capsys.readouterr().err
    assert not out.exists()


def test_missing_fits_fail_before_anything_is_written(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "check_rtl", lambda: None)
    out = tmp_path / "trim"
    code = trim.main(["--cases", str(CASES / "trim_channels.toml"), "--channels", "16", "run",
                      "--fits", str(tmp_path / "fits"), "--out", str(out)])
    assert code == 1
    assert not out.exists()


# JUDGEMENT OF A SEARCH
def test_a_close_result_passes_with_its_error_and_overvoltage():
    ch = channel(1.5)
    error, overvoltage, reason = trim.judge(ch, trim.Outcome(code=122, out=1.5 + 0.3 * LSB, done=True, out_of_range=False), 28.0)
    assert reason == ""
    assert error == pytest.approx(0.3)
    assert overvoltage == pytest.approx(2.0 - 0.3 * LSB)


@pytest.mark.parametrize("sign", [1, -1])
def test_an_error_above_one_lsb_fails(sign):
    ch = channel(1.5)
    *_, reason = trim.judge(ch, trim.Outcome(code=122, out=1.5 + sign * 1.2 * LSB, done=True, out_of_range=False), 28.0)
    assert "LSB from the anode voltage" in reason


@pytest.mark.parametrize("code, anode", [(0, 0.40 + 0.45 * LSB), (255, 2.69 - 0.45 * LSB), (255, 2.691)])
def test_a_saturated_code_within_half_an_lsb_of_its_end_passes(code, anode):
    *_, reason = trim.judge(channel(anode), trim.Outcome(code=code, out=anode + 1.4 * LSB, done=True, out_of_range=True), 28.0)
    assert reason == ""


@pytest.mark.parametrize("code, anode", [(0, 0.40 + 0.55 * LSB), (255, 2.69 - 0.55 * LSB), (0, 2.5), (255, 0.5)])
def test_a_saturated_code_further_inside_fails(code, anode):
    *_, reason = trim.judge(channel(anode), trim.Outcome(code=code, out=anode, done=True, out_of_range=True), 28.0)
    assert f"code saturated at {code}" in reason


def test_out_of_range_off_the_ends_and_an_unfinished_search_fail():
    *_, reason = trim.judge(channel(1.0), trim.Outcome(code=67, out=1.0, done=True, out_of_range=True), 28.0)
    assert "no range end" in reason
    *_, reason = trim.judge(channel(1.0), trim.Outcome(code=67, out=1.0, done=False, out_of_range=False), 28.0)
    assert "did not finish" in reason


# READING A SEARCH
def test_the_code_is_read_bit_by_bit():
    outcome = trim.read_outcome((CASES / "trim_outcome.log").read_text(), 1.2, "case")
    assert outcome.code == 0b01100101
    assert outcome.done and not outcome.out_of_range
    assert outcome.out == pytest.approx(1.550321)


def test_a_pin_between_levels_or_a_missing_figure_fails():
    with pytest.raises(RuntimeError, match="code3_v .* no logic level"):
        trim.read_outcome((CASES / "trim_outcome_midlevel.log").read_text(), 1.2, "case")
    with pytest.raises(RuntimeError, match="out_v printed 0 times"):
        trim.read_outcome((CASES / "trim_outcome_short.log").read_text(), 1.2, "case")


# AGREEMENT
def test_an_unfinished_macro_search_gives_no_code_difference(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_VDDH", "3.3"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_SEED", "1")):
        monkeypatch.setenv(name, value)

    def fit(out_dir, *args):
        (out_dir / "channel.model").write_text(".model channel venbia\n")
        return {}

    log = (CASES / "trim_outcome.log").read_text().replace("done_v = 1.2", "done_v = 0")
    monkeypatch.setattr(trim, "check_rtl", lambda: None)
    monkeypatch.setattr(trim.channel_fit, "fit_channel", fit)
    monkeypatch.setattr(trim, "compile_model", lambda folder: tmp_path / "venbia.osdi")
    monkeypatch.setattr(trim, "search_model", lambda *args: trim.Outcome(code=101, out=1.3, done=True, out_of_range=False))
    monkeypatch.setattr(trim.model_fit, "run_ngspice", lambda *args: log)
    code = trim.main(["--cases", str(CASES / "trim_channels.toml"), "--channels", "16", "agreement", "--out", str(tmp_path)])
    captured = capsys.readouterr()
    assert code == 1
    assert "the macro search did not finish" in captured.err
    assert "code_difference" not in captured.out
