from pathlib import Path
from types import SimpleNamespace

import pytest

from tools import ladder_layout as layout

ROOT = Path(__file__).resolve().parents[1]


def project_ladder():
    params = layout.read_params(ROOT / "spice/sizes.spice")
    return layout.read_ladder(ROOT / "spice/ladder.spice", params)


def test_spice_numbers():
    assert layout.spice_number("3.4u") == pytest.approx(3.4e-6)
    assert layout.spice_number("262.2U") == pytest.approx(262.2e-6)
    assert layout.spice_number("2") == 2.0
    assert layout.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        layout.spice_number("3.4 um")


def test_sizes_are_evaluated_in_um(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A B VSS\n"
                       "XR A B VSS rppd w={unit_w} l={unit_l}   ; unit\n"
                       "XN A G B VSS sg13_hv_nmos w={2*switch_w} l=0.45u ng=4\n"
                       ".ends cell\n")
    ports, devices = layout.read_ladder(netlist, {"unit_w": 3.4e-6, "unit_l": 262.2e-6, "switch_w": 13.6e-6}, "cell")
    assert ports == ["A", "B", "VSS"]
    assert devices["XR"] == {"nets": ["A", "B", "VSS"], "model": "rppd", "w": 3.4, "l": 262.2, "ng": 1}
    assert devices["XN"]["w"] == 27.2 and devices["XN"]["ng"] == 4
    with pytest.raises(ValueError):
        layout.read_ladder(netlist, {}, "other")


def test_every_schematic_device_is_placed_once():
    ports, devices = project_ladder()
    placed = layout.COLUMNS + [name for group in layout.GROUPS for name in group] + [layout.STRAP]
    assert sorted(placed) == sorted(devices)
    assert ports[:5] == ["VDDH", "VSS", "VREFH", "VREFL", "OUT"]


def test_sections_alternate_between_the_rows():
    _, devices = project_ladder()
    sides = layout.column_sides(devices)
    for k in range(9):
        assert sides[f"n{k}"] == (1 if k % 2 == 0 else -1)
        assert sides[f"s{k}"] == sides[f"n{k}"]
        assert sides[f"m{k}"] == -sides[f"n{k}"]
    assert sides["st"] == 1 and sides["t1"] == -1


def test_a_loop_of_three_units_cannot_alternate():
    devices = {name: {"model": "rppd", "nets": nets} for name, nets in
               (("XA", ["n0", "b", "VSS"]), ("XB", ["b", "c", "VSS"]), ("XC", ["c", "n0", "VSS"]))}
    with pytest.raises(ValueError):
        layout.column_sides(devices)


@pytest.mark.parametrize("order", [1, -1])
def test_tracks_are_shared_only_by_spans_that_keep_apart(order):
    spans = dict(list({"a": (0.0, 10.0), "b": (5.0, 20.0), "c": (30.0, 40.0)}.items())[::order])
    tracks, count = layout.assign_tracks(spans)
    assert tracks["a"] != tracks["b"]
    assert tracks["c"] == tracks["a"]
    assert count == 2


class Recorder:
    def __init__(self):
        self.boxes = []

    def add(self, shape):
        self.boxes.append(shape)

    @staticmethod
    def rectangle(low, high, layer, datatype):
        return SimpleNamespace(low=low, high=high, layer=(layer, datatype))


def test_cuts_fill_the_box_inside_their_enclosure():
    cell = Recorder()
    canvas = layout.Canvas(cell, Recorder)
    canvas.cuts("Via1", 0.0, 0.0, 0.29, 2.0)
    assert len(cell.boxes) == 4
    for box in cell.boxes:
        assert box.low[0] >= 0.05 - 1e-9 and box.high[0] <= 0.24 + 1e-9
        assert box.high[0] - box.low[0] == pytest.approx(0.19)
    with pytest.raises(ValueError):
        canvas.cuts("Via1", 0.0, 0.0, 0.25, 2.0)


def test_lower_row_is_mirrored_about_its_base():
    cell = Recorder()
    canvas = layout.Canvas(cell, Recorder)
    canvas.base, canvas.sign = -10.0, -1
    canvas.rect("Metal2", 0.0, 1.0, 1.0, 3.0)
    assert cell.boxes[0].low == (0.0, -13.0) and cell.boxes[0].high == (1.0, -11.0)
