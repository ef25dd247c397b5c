import numpy as np
import pytest

from tools import channel_fit, model_fit


def block_buffer():
    return model_fit.Buffer(a0=2e4, fp1=300.0, fp2=4e6, fz=2e7, vos=1e-3, slew_rate=4e6,
                            i_source=4e-4, i_sink=2e-3, ratio=2.0, r_divider=5e4)


# CODE PINS
def test_bit_zero_is_half_and_bit_eight_is_code7():
    assert channel_fit.pin_level(1, 0, 1.2) == 1.2
    assert channel_fit.pin_level(1, 8, 1.2) == 0.0
    assert channel_fit.pin_level(256, 8, 1.2) == 1.2
    assert channel_fit.pin_level(256, 0, 1.2) == 0.0


def test_the_count_sets_and_clears_every_bit_and_ends_at_the_offset_word():
    for bit in range(channel_fit.SECTIONS):
        assert any(word >> bit & 1 for word in channel_fit.FIT_WORDS)
        assert any(not word >> bit & 1 for word in channel_fit.FIT_WORDS)
    assert channel_fit.COUNT[-1] == channel_fit.OFFSET_WORD == 256
    assert sorted(channel_fit.COUNT) == channel_fit.FIT_WORDS


def test_pin_sources_step_only_the_pins_that_change():
    lines = channel_fit.pin_sources([0, 256, 257], 1.2)
    code7 = next(line for line in lines if line.startswith("Vp8 "))
    half = next(line for line in lines if line.startswith("Vp0 "))
    edge = channel_fit.START + channel_fit.DWELL
    assert code7 == f"Vp8 p8 0 pwl(0 0.0 {edge:.9g} 0.0 {edge + channel_fit.EDGE:.9g} 1.2)"
    assert half.count(" 1.2") == 1 and f"{edge + channel_fit.DWELL:.9g}" in half


# COUNT RECORD
def count_record(levels, moving=0.0):
    """A record whose every probe steps to levels[word] at the start of each dwell."""
    time = np.arange(0, channel_fit.START + len(channel_fit.COUNT) * channel_fit.DWELL + 1e-9, 10e-9)
    data = np.zeros((time.size, 1 + len(channel_fit.PROBES)))
    data[:, 0] = time
    for index, word in enumerate(channel_fit.COUNT):
        begin = channel_fit.START + index * channel_fit.DWELL
        inside = (time >= begin) & (time < begin + channel_fit.DWELL)
        data[inside, 1:] = levels[word]
        data[inside, 1] += moving * (time[inside] - begin) / channel_fit.DWELL
    data[time >= channel_fit.START + len(channel_fit.COUNT) * channel_fit.DWELL, 1:] = levels[channel_fit.COUNT[-1]]
    return data


def test_each_word_is_read_at_the_end_of_its_own_dwell():
    levels = {word: np.full(len(channel_fit.PROBES), 1e-3 * word) for word in channel_fit.COUNT}
    rows = channel_fit.count_rows(count_record(levels))
    assert set(rows) == set(channel_fit.COUNT)
    for word in (0, 1, 255, 256, 510, 511):
        assert rows[word]["out"] == pytest.approx(1e-3 * word)
        assert rows[word]["s8"] == pytest.approx(1e-3 * word)


def test_a_level_still_moving_or_a_short_count_fails():
    levels = {word: np.full(len(channel_fit.PROBES), 0.5) for word in channel_fit.COUNT}
    with pytest.raises(ValueError, match="moves by"):
        channel_fit.count_rows(count_record(levels, moving=1e-3))
    with pytest.raises(ValueError, match="the count stops"):
        channel_fit.count_rows(count_record(levels)[:-2000])


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "count.txt"
    path.write_text("0 1 2\n1e-9 1 x\n")
    with pytest.raises(ValueError):
        channel_fit.read_columns(path, 3)
    path.write_text("0 1 2\n1e-9 1 2\n")
    with pytest.raises(ValueError, match="expected 4"):
        channel_fit.read_columns(path, 4)
    path.write_text("1e-9 1 2\n0 1 2\n")
    with pytest.raises(ValueError, match="time does not rise"):
        channel_fit.read_columns(path, 3)


# COMPARATOR OFFSET
def comparator_record(flip, vdd=1.2):
    """CMP high after the strobe while TARGET - TAP is below flip, low above it."""
    time = np.arange(0, channel_fit.START + len(channel_fit.steps()) * channel_fit.TRIAL, 10e-9)
    data = np.zeros((time.size, 3))
    data[:, 0] = time
    data[:, 2] = vdd
    for index, step in enumerate(channel_fit.steps()):
        begin = channel_fit.START + index * channel_fit.TRIAL
        inside = (time >= begin + 0.3 * channel_fit.TRIAL) & (time < begin + channel_fit.TRIAL)
        data[inside, 1] = vdd if step < flip else 0.0
    return data


@pytest.mark.parametrize("flip", [0.43e-3, -0.87e-3])
def test_the_flip_is_found_within_half_a_step(flip):
    assert channel_fit.flip_step(comparator_record(flip)) == pytest.approx(flip, abs=0.5 * channel_fit.STEP)


def test_a_flip_outside_the_window_fails():
    with pytest.raises(ValueError, match="decide both ways"):
        channel_fit.flip_step(comparator_record(2.5e-3))
    with pytest.raises(ValueError, match="decide both ways"):
        channel_fit.flip_step(comparator_record(-2.5e-3))


def test_decisions_that_change_twice_fail():
    data = comparator_record(0.0)
    late = channel_fit.START + (len(channel_fit.steps()) - 3 + 0.9) * channel_fit.TRIAL
    data[np.abs(data[:, 0] - late) < 0.05e-6, 1] = 1.2
    with pytest.raises(ValueError, match="change 3 times"):
        channel_fit.flip_step(data)


# BUFFER OF THE SAMPLE
def rows(vos, ratio, a0=2e4):
    listed = {}
    for word, vlad in ((0, 0.2), (256, 0.775), (511, 1.35)):
        # vlad - tap - out/a0 = vos with out = ratio * tap
        tap = (vlad - vos) / (1 + ratio / a0)
        listed[word] = {"out": ratio * tap, "tap": tap, "vlad": vlad}
    return listed


@pytest.mark.parametrize("vos", [2.5e-3, -1.5e-3])
def test_the_sample_offset_and_ratio_replace_the_block_fit(vos):
    buffer = channel_fit.sample_buffer(block_buffer(), rows(vos, 2.0011))
    assert buffer.vos == pytest.approx(vos, abs=1e-9)
    assert buffer.ratio == pytest.approx(2.0011)
    assert buffer.a0 == 2e4 and buffer.fp2 == 4e6


def test_a_tap_that_leaves_the_ladder_fails():
    listed = rows(1e-3, 2.0)
    listed[256] = {"out": 1.4, "tap": 0.70, "vlad": 0.775}
    with pytest.raises(ValueError, match="word 256"):
        channel_fit.sample_buffer(block_buffer(), listed)
