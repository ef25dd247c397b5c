import pytest

from tools import linearity

LSB = 8.98e-3


def ideal(codes=256):
    return [0.40 + code * LSB for code in range(codes)]


def write_count(path, levels, start=20e-6, period=2e-6, tap_ratio=0.5):
    lines = ["time v(out) v(xdut.tap)"]
    lines.append(f"0 {levels[0]} {levels[0] * tap_ratio}")
    for code, level in enumerate(levels):
        for fraction in (0.1, 0.99):
            time = start + (code + fraction) * period
            lines.append(f"{time:.9e} {level:.9e} {level * tap_ratio:.9e}")
    path.write_text("\n".join(lines) + "\n")


def test_ideal_transfer_has_no_dnl():
    dnl, smallest = linearity.linearity(ideal())
    assert dnl == pytest.approx(0, abs=1e-9)
    assert smallest == pytest.approx(1, abs=1e-9)


def test_wide_step_at_midscale():
    levels = ideal()
    for code in range(128, 256):
        levels[code] += 0.4 * LSB
    dnl, smallest = linearity.linearity(levels)
    assert dnl == pytest.approx(1.4 * 255 / 255.4 - 1, rel=1e-6)
    assert smallest == pytest.approx(255 / 255.4, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3)])
def test_worst_step_in_either_order(first, second):
    levels = ideal()
    for code in range(60, 256):
        levels[code] += first * LSB
    for code in range(190, 256):
        levels[code] += second * LSB
    dnl, smallest = linearity.linearity(levels)
    lsb = (levels[-1] - levels[0]) / 255
    assert dnl == pytest.approx(abs((1 - 0.6) * LSB / lsb - 1), rel=1e-6)
    assert smallest == pytest.approx((1 - 0.6) * LSB / lsb, rel=1e-6)


def test_non_monotonic_step_is_negative():
    levels = ideal()
    levels[100] = levels[99] - 0.1 * LSB
    _, smallest = linearity.linearity(levels)
    assert smallest < 0


def test_falling_transfer_fails():
    with pytest.raises(ValueError):
        linearity.linearity(list(reversed(ideal())))


def test_count_is_read_at_the_end_of_each_code(tmp_path, capsys):
    levels = ideal()
    levels[128] += 0.25 * LSB
    write_count(tmp_path / "count.txt", levels, tap_ratio=0.4999)
    linearity.main([str(tmp_path / "count.txt"), "--start", "20e-6", "--period", "2e-6"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(0.25, abs=2e-3)
    assert float(printed["min_step_lsb"]) == pytest.approx(0.75, abs=2e-3)
    assert float(printed["divider_ratio"]) == pytest.approx(1 / 0.4999, rel=1e-6)


def test_record_too_short_fails(tmp_path):
    write_count(tmp_path / "count.txt", ideal(200))
    with pytest.raises(ValueError):
        linearity.main([str(tmp_path / "count.txt"), "--start", "20e-6", "--period", "2e-6"])


def test_garbled_line_fails(tmp_path):
    write_count(tmp_path / "count.txt", ideal())
    text = (tmp_path / "count.txt").read_text().replace("\n", "\n1.0e-5 nan-ish\n", 1)
    (tmp_path / "count.txt").write_text(text)
    with pytest.raises(ValueError):
        linearity.main([str(tmp_path / "count.txt"), "--start", "20e-6", "--period", "2e-6"])


def test_missing_header_fails(tmp_path):
    (tmp_path / "count.txt").write_text("0 0.4 0.2\n1e-6 0.4 0.2\n")
    with pytest.raises(ValueError):
        linearity.main([str(tmp_path / "count.txt"), "--start", "0", "--period", "1e-9"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        linearity.main([str(tmp_path / "absent.txt"), "--start", "0", "--period", "1e-6"])
