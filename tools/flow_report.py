"""Worst slack and routing violations of the trim logic from the flow's reports."""

import argparse
import re
import sys

SECTION = re.compile(r"^== (\S+(?: \S+)?)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
COMPLETE = "[INFO DRT-0198] Complete detail routing."

# Section of the timing report and the corner it must be timed at.
TIMING_SECTIONS = {"setup": ("setup slow", "slow"), "hold": ("hold fast", "fast")}


def read_sections(path):
    """Lines of each '== NAME' section of a timing report, which must close with '== end'."""
    sections, name = {}, None
    with open(path) as handle:
        for line in handle:
            match = SECTION.match(line)
            if match:
                name = match.group(1)
                if name in sections:
                    raise ValueError(f"{path}: section '{name}' appears twice")
                sections[name] = []
            elif name is not None:
                sections[name].append(line.rstrip("\n"))
    if "end" not in sections:
        raise ValueError(f"{path}: the report does not reach '== end'")
    return sections


def worst_slack(lines, corner, label):
    """Smallest slack over the paths of one section, every one of them timed at the given corner."""
    slacks, corners = [], []
    for line in lines:
        if match := SLACK.match(line):
            slacks.append(float(match.group(1)))
        elif match := CORNER.match(line):
            corners.append(match.group(1))
        elif "No paths found" in line:
            raise ValueError(f"{label}: no constrained path")
    if not slacks:
        raise ValueError(f"{label}: no slack line")
    if len(corners) != len(slacks) or any(name != corner for name in corners):
        raise ValueError(f"{label}: expected every path at corner {corner}, found {corners}")
    return min(slacks)


def timing(path):
    """Worst setup slack at slow and worst hold slack at fast, in ns."""
    sections = read_sections(path)
    if "check_setup" not in sections:
        raise ValueError(f"{path}: no section 'check_setup'")
    warnings = [line for line in sections["check_setup"] if line.strip()]
    if warnings:
        raise ValueError(f"{path}: check_setup reports {warnings}")
    figures = {}
    for figure, (name, corner) in TIMING_SECTIONS.items():
        if name not in sections:
            raise ValueError(f"{path}: no section '{name}'")
        figures[figure] = worst_slack(sections[name], corner, f"{path}, {name}")
    return figures


def route_violations(path):
    """Violations left after the detailed router's last iteration."""
    with open(path) as handle:
        text = handle.read()
    counts = list(VIOLATIONS.finditer(text))
    if not counts:
        raise ValueError(f"{path}: no detailed-routing violation count")
    if text.find(COMPLETE, counts[-1].end()) < 0:
        raise ValueError(f"{path}: detailed routing does not complete after its last count")
    if "Design has unrouted nets" in text:
        raise ValueError(f"{path}: unrouted nets")
    return int(counts[-1].group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", required=True, help="report of flow/report.tcl")
    parser.add_argument("--route", required=True, help="log of the detailed-routing step")
    args = parser.parse_args(argv)
    try:
        slack = timing(args.timing)
        violations = route_violations(args.route)
    except (OSError, ValueError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {slack['setup']:.4f}")
    print(f"hold_slack_ns = {slack['hold']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
