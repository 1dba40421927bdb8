import collections
import importlib.util
import itertools
from pathlib import Path

import pytest

path = Path(__file__).resolve().parent.parent / "layout" / "scupl_core.py"
spec = importlib.util.spec_from_file_location("scupl_core_layout", path)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

ROWS = ["pair", "switch", "driver", "ratio", "copy"] + [f"{group}_{r}" for group in layout.MIRRORS
                                                       for r in range(layout.MIRROR_ROWS)]


def all_rows():
    rows = {"pair": layout.pair_pattern("pair_p", "pair_n"),
            "switch": layout.side_pattern("idle", "run", "dummy"),
            "driver": layout.side_pattern("drive_p", None, "drive_n"),
            "ratio": layout.alone_pattern("ratio"),
            "copy": layout.end_pattern("ratio_load", "ratio_copy")}
    for group, devices in layout.MIRRORS.items():
        for r, pattern in enumerate(layout.mirror_pattern(devices)):
            rows[f"{group}_{r}"] = pattern
    return rows


def centroids(group):
    """Finger centroids of each device of a mirror grid in um, from the grid centre."""
    devices = layout.MIRRORS[group]
    pitch = layout.TRANSISTORS[devices[0]][1] + 0.38
    rows = layout.mirror_pattern(devices)
    places = collections.defaultdict(list)
    for r, (fingers, _) in enumerate(rows):
        for c, device in enumerate(fingers):
            places[device].append(((c - (len(fingers) - 1) / 2) * pitch, (r - (len(rows) - 1) / 2) * 9.0))
    return {device: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
            for device, spots in places.items()}, places


def test_every_finger_is_drawn_once():
    counted = collections.Counter(device for fingers, _ in all_rows().values() for device in fingers)
    assert counted == {name: size[2] for name, size in layout.TRANSISTORS.items()}


@pytest.mark.parametrize("row", ROWS)
def test_each_finger_sits_between_its_drain_and_a_source(row):
    fingers, strips = all_rows()[row]
    assert len(strips) == len(fingers) + 1
    for position, device in enumerate(fingers):
        sides = {strips[position], strips[position + 1]}
        assert sides == {"S", layout.DRAIN[device]}, (position, device, sides)


def test_pair_is_mirrored_with_its_halves_exchanged():
    fingers, strips = layout.pair_pattern("pair_p", "pair_n")
    swap = {"pair_p": "pair_n", "pair_n": "pair_p", "tp": "tn", "tn": "tp", "S": "S"}
    assert [swap[d] for d in reversed(fingers)] == fingers
    assert [swap[s] for s in reversed(strips)] == strips
    assert fingers[0] == "pair_p" and fingers[-1] == "pair_n"


def test_pair_interleaves_in_short_runs():
    fingers, _ = layout.pair_pattern("pair_p", "pair_n")
    assert max(len(list(run)) for _, run in itertools.groupby(fingers)) <= 4


def test_idle_switch_and_dummy_are_mirror_images():
    fingers, strips = layout.side_pattern("idle", "run", "dummy")
    swap = {"idle": "dummy", "dummy": "idle", "run": "run", "tp": "tn", "tn": "tp", "source": "source", "S": "S"}
    assert [swap[d] for d in reversed(fingers)] == fingers
    assert [swap[s] for s in reversed(strips)] == strips


def test_pmos_copy_has_its_load_at_both_ends():
    fingers, strips = layout.end_pattern("ratio_load", "ratio_copy")
    assert fingers == ["ratio_load", "ratio_copy", "ratio_copy", "ratio_load"]
    assert strips[0] == strips[-1] == "ratio_drain" and strips[2] == "ptat"


@pytest.mark.parametrize("group", list(layout.MIRRORS))
def test_each_grid_holds_only_its_own_mirror(group):
    devices = layout.MIRRORS[group]
    in_grid = {device for fingers, _ in layout.mirror_pattern(devices) for device in fingers}
    assert in_grid == set(devices)
    gates = {layout.GATE[device] for device in devices}
    assert gates == {layout.DRAIN[devices[0]]}, "every unit takes its gate from the grid's diode"
    assert len({layout.TRANSISTORS[device][0] / layout.TRANSISTORS[device][2] for device in devices}) == 1
    assert len({layout.TRANSISTORS[device][1] for device in devices}) == 1


@pytest.mark.parametrize("group", list(layout.MIRRORS))
def test_diode_units_sit_at_the_centre_of_their_grid(group):
    devices = layout.MIRRORS[group]
    pitch = 2 * (layout.TRANSISTORS[devices[0]][1] + 0.38)
    _, places = centroids(group)
    fingers = layout.TRANSISTORS[devices[0]][2]
    # The odd finger of a diode sits at a row end, the units within their own width of the centre.
    paired = sorted(places[devices[0]], key=lambda spot: abs(spot[0]))[:fingers - fingers % 2]
    assert max(abs(x) for x, _ in paired) <= pitch * (fingers // 2) / 2 + pitch


@pytest.mark.parametrize("group", list(layout.MIRRORS))
def test_mirror_units_balance_round_the_centre(group):
    found, _ = centroids(group)
    for device in layout.MIRRORS[group][1:]:
        if layout.TRANSISTORS[device][2] < 10:
            continue
        x, y = found[device]
        assert abs(x) < 1.5 and abs(y) < 1.0, (device, x, y)


def test_mirror_grid_refuses_too_many_odd_devices():
    sizes = dict(layout.TRANSISTORS)
    drains = dict(layout.DRAIN)
    try:
        extra = [f"odd_{index}" for index in range(5)]
        for name in extra:
            layout.TRANSISTORS[name] = (6, 0.5, 3)
            layout.DRAIN[name] = name
        with pytest.raises(AssertionError, match="too many odd"):
            layout.mirror_pattern(["diode"] + extra)
    finally:
        layout.TRANSISTORS.clear()
        layout.TRANSISTORS.update(sizes)
        layout.DRAIN.clear()
        layout.DRAIN.update(drains)


def test_odd_middle_device_is_refused():
    sizes = dict(layout.TRANSISTORS)
    try:
        layout.TRANSISTORS["run"] = (82, 0.13, 41)
        with pytest.raises(AssertionError):
            layout.side_pattern("idle", "run", "dummy")
    finally:
        layout.TRANSISTORS.clear()
        layout.TRANSISTORS.update(sizes)
