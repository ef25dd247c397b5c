"""DNL, smallest step and divider ratio from a slow count through all 256 codes."""

import argparse
import bisect

CODES = 256


def read_waveform(path):
    """Time, output and tap columns of an ngspice wrdata file written with its vector names."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0][0] != "time" or len(lines[0]) != 3:
        raise ValueError(f"{path}: expected a header of time, out and tap")
    rows = []
    for fields in lines[1:]:
        if len(fields) != 3:
            raise ValueError(f"{path}: expected three columns in: {' '.join(fields)}")
        rows.append([float(value) for value in fields])
    if len(rows) < 2 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise ValueError(f"{path}: time does not rise")
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]


def sample(times, values, at):
    """Value at a time, by linear interpolation; outside the record is an error."""
    if not times[0] <= at <= times[-1]:
        raise ValueError(f"{at:g} s is outside the record ({times[0]:g} to {times[-1]:g} s)")
    index = bisect.bisect_left(times, at)
    if times[index] == at:
        return values[index]
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)


def code_levels(times, values, start, period):
    """Level of each code, read just before the count moves on."""
    return [sample(times, values, start + (code + 1) * period - 0.05 * period) for code in range(CODES)]


def linearity(out):
    """Largest DNL magnitude and smallest step, both in LSB of the endpoint line."""
    if len(out) != CODES:
        raise ValueError(f"{len(out)} codes, expected {CODES}")
    lsb = (out[-1] - out[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("output does not rise from code 0 to code 255")
    steps = [(high - low) / lsb for low, high in zip(out, out[1:])]
    worst = max(steps, key=lambda step: abs(step - 1))
    return abs(worst - 1), min(steps)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--start", type=float, required=True, help="time at which code 0 begins, s")
    parser.add_argument("--period", type=float, required=True, help="time on each code, s")
    args = parser.parse_args(argv)

    times, out, tap = read_waveform(args.waveform)
    levels = code_levels(times, out, args.start, args.period)
    taps = code_levels(times, tap, args.start, args.period)
    dnl, smallest = linearity(levels)
    print(f"dnl_lsb = {dnl:.5f}")
    print(f"min_step_lsb = {smallest:.5f}")
    print(f"divider_ratio = {levels[-1] / taps[-1]:.6f}")


if __name__ == "__main__":
    main()
