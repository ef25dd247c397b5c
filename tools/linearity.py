"""DNL, smallest step and divider ratio from the settled levels of a code sequence.

A level is read either from a transient record (a code sequence with its start
and dwell) or from the operating points of a run log, one "level" line a code.
"""

import argparse
import bisect
import math

CODES = 256
BITS = 8

# Both sides of every carry, and the two endpoints.
CARRY_CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255)

# The carry bench holds a code that it reaches by a jump of 7 LSB or more for two
# dwells, and a repeated code is read at the end of its last dwell.
SEQUENCES = {
    "carry": (0, 1, 2, 3, 4, 7, 8, 15, 15, 16, 31, 31, 32, 63, 63, 64, 127, 127, 128, 255, 255),
}

# A level is read this fraction of the dwell before the next code edge.
READ_AHEAD = 0.01

# Drift over the last quarter of a dwell above this means the level is not settled.
SETTLED_LSB = 1e-3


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
        row = [float(value) for value in fields]
        if not all(map(math.isfinite, row)):
            raise ValueError(f"{path}: value that is not finite in: {' '.join(fields)}")
        rows.append(row)
    if len(rows) < 2 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise ValueError(f"{path}: time does not rise")
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]


def read_points(path):
    """Output and tap levels from the "level CODE OUT_MV OUT_REST TAP_MV TAP_REST" lines of a run log.

    Each level is whole millivolts plus a rest in volts, because ngspice echoes
    six digits. A code given twice or a level line that does not parse is an error,
    and so is a log in which ngspice fell back to its transient operating point,
    whose end is not a settled level.
    """
    levels, taps = {}, {}
    with open(path) as handle:
        for line in handle:
            if "Transient op finished" in line:
                raise ValueError(f"{path}: ngspice fell back to a transient operating point: {line.strip()}")
            fields = line.split()
            if not fields or fields[0] != "level":
                continue
            try:
                if len(fields) != 6:
                    raise ValueError
                code = int(float(fields[1]))
                out = float(fields[2]) / 1000 + float(fields[3])
                tap = float(fields[4]) / 1000 + float(fields[5])
            except ValueError:
                raise ValueError(f"{path}: level line that does not parse: {line.strip()}") from None
            if code != float(fields[1]) or not 0 <= code < CODES:
                raise ValueError(f"{path}: no such code: {fields[1]}")
            if not (math.isfinite(out) and math.isfinite(tap)):
                raise ValueError(f"{path}: value that is not finite in: {line.strip()}")
            if code in levels:
                raise ValueError(f"{path}: code {code} given twice")
            levels[code], taps[code] = out, tap
    return levels, taps


def sample(times, values, at):
    """Value at a time, by linear interpolation; outside the record is an error."""
    if not times[0] <= at <= times[-1]:
        raise ValueError(f"{at:g} s is outside the record ({times[0]:g} to {times[-1]:g} s)")
    index = bisect.bisect_left(times, at)
    if times[index] == at:
        return values[index]
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)


def code_levels(times, values, sequence, start, dwell, fraction=1 - READ_AHEAD):
    """Level of each code of the sequence, which moves to its k-th code at start + k * dwell."""
    if dwell <= 0:
        raise ValueError("the dwell must be positive")
    return {code: sample(times, values, start + (index + fraction) * dwell) for index, code in enumerate(sequence)}


def trailing_ones(code):
    count = 0
    while code & 1:
        code >>= 1
        count += 1
    return count


def count_steps(levels):
    """All 255 steps of a record that holds every code."""
    missing = [code for code in range(CODES) if code not in levels]
    if missing:
        raise ValueError(f"{len(missing)} codes missing from the count, first {missing[0]}")
    return [levels[code + 1] - levels[code] for code in range(CODES - 1)]


def carry_steps(levels):
    """All 255 steps by superposition of the bit weights.

    The step out of code c sets bit t and clears the t bits below it, t being the
    number of trailing ones of c. Under superposition it equals the carry from
    2**t - 1 to 2**t, whatever the bits above t are.
    """
    missing = [code for code in CARRY_CODES if code not in levels]
    if missing:
        raise ValueError(f"carry codes missing: {', '.join(map(str, missing))}")
    carries = [levels[2**bit] - levels[2**bit - 1] for bit in range(BITS)]
    return [carries[trailing_ones(code)] for code in range(CODES - 1)]


def linearity(levels, steps):
    """Largest DNL magnitude and smallest step, both in LSB of the line through codes 0 and 255."""
    if len(steps) != CODES - 1:
        raise ValueError(f"{len(steps)} steps, expected {CODES - 1}")
    lsb = (levels[CODES - 1] - levels[0]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError("output does not rise from code 0 to code 255")
    relative = [step / lsb for step in steps]
    worst = max(relative, key=lambda step: abs(step - 1))
    return abs(worst - 1), min(relative)


def superposition_error(levels):
    """Largest gap, in LSB, between the level below a carry and the sum of its single-bit weights."""
    lsb = (levels[CODES - 1] - levels[0]) / (CODES - 1)
    weights = [levels[2**bit] - levels[0] for bit in range(BITS)]
    gaps = [levels[2**top - 1] - levels[0] - sum(weights[:top]) for top in range(2, BITS + 1)]
    return max(abs(gap) for gap in gaps) / lsb


def drift(times, values, sequence, start, dwell):
    """Largest change of a level over the last quarter of its dwell, in LSB of the endpoint line."""
    late = code_levels(times, values, sequence, start, dwell)
    early = code_levels(times, values, sequence, start, dwell, fraction=0.75 - READ_AHEAD)
    lsb = (late[CODES - 1] - late[0]) / (CODES - 1)
    return max(abs(late[code] - early[code]) for code in sequence) / lsb


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata waveform of a sequence, or the run log of the operating points")
    parser.add_argument("--sequence", choices=sorted(SEQUENCES) + ["points"], required=True, help="codes in the order the bench applies them, or points for one operating point a code")
    parser.add_argument("--start", type=float, help="time at which the first code begins, s")
    parser.add_argument("--dwell", type=float, help="time on each code, s")
    args = parser.parse_args(argv)

    if args.sequence == "points":
        levels, taps = read_points(args.record)
        moving = None
    else:
        if args.start is None or args.dwell is None:
            parser.error("a transient record needs --start and --dwell")
        times, out, tap = read_waveform(args.record)
        sequence = SEQUENCES[args.sequence]
        levels = code_levels(times, out, sequence, args.start, args.dwell)
        taps = code_levels(times, tap, sequence, args.start, args.dwell)
        moving = drift(times, out, sequence, args.start, args.dwell)
        if moving > SETTLED_LSB:
            raise ValueError(f"a level moves by {moving:.2g} LSB over the last quarter of its dwell")

    if args.sequence == "points":
        dnl, smallest = linearity(levels, count_steps(levels))
    else:
        dnl, smallest = linearity(levels, carry_steps(levels))
    print(f"dnl_lsb = {dnl:.5f}")
    print(f"min_step_lsb = {smallest:.5f}")
    print(f"divider_ratio = {levels[CODES - 1] / taps[CODES - 1]:.7f}")
    print(f"superposition_lsb = {superposition_error(levels):.5f}")
    if moving is not None:
        print(f"drift_lsb = {moving:.6f}")
    if args.sequence == "points":
        # The same levels read as the carry bench reads its codes, and the gaps.
        dnl_carry, smallest_carry = linearity(levels, carry_steps(levels))
        lsb = (levels[CODES - 1] - levels[0]) / (CODES - 1)
        gap = max(abs(a - b) for a, b in zip(count_steps(levels), carry_steps(levels))) / lsb
        print(f"dnl_carry_lsb = {dnl_carry:.5f}")
        print(f"min_step_carry_lsb = {smallest_carry:.5f}")
        print(f"dnl_gap_lsb = {abs(dnl - dnl_carry):.5f}")
        print(f"min_step_gap_lsb = {abs(smallest - smallest_carry):.5f}")
        print(f"step_gap_lsb = {gap:.5f}")


if __name__ == "__main__":
    main()
