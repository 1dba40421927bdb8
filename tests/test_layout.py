import collections
import itertools

import pytest

from layout import bias, common, pair, sizes

ROWS = ["pair", "switch", "driver", "ratio", "copy", "steal"] + [f"{group}_{r}" for group in sizes.MIRRORS
                                                       for r in range(sizes.MIRROR_ROWS)]


def all_rows():
    rows = {"pair": pair.pair_pattern("pair_p", "pair_n"),
            "switch": common.side_pattern("idle", "run", "dummy"),
            "driver": common.side_pattern("drive_p", None, "drive_n"),
            "ratio": bias.alone_pattern("ratio"),
            "copy": bias.end_pattern("ratio_load", "ratio_copy"),
            "steal": bias.centred_pattern("steal_diode", "steal_copy")}
    for group, devices in sizes.MIRRORS.items():
        for r, pattern in enumerate(pair.mirror_pattern(devices)):
            rows[f"{group}_{r}"] = pattern
    return rows


def centroids(group):
    """Finger centroids of each device of a mirror grid in um, from the grid centre."""
    devices = sizes.MIRRORS[group]
    pitch = sizes.TRANSISTORS[devices[0]][1] + 0.38
    rows = pair.mirror_pattern(devices)
    places = collections.defaultdict(list)
    for r, (fingers, _) in enumerate(rows):
        for c, device in enumerate(fingers):
            places[device].append(((c - (len(fingers) - 1) / 2) * pitch, (r - (len(rows) - 1) / 2) * 9.0))
    return {device: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
            for device, spots in places.items()}, places


def test_every_finger_is_drawn_once():
    counted = collections.Counter(device for fingers, _ in all_rows().values() for device in fingers)
    assert counted == {name: size[2] for name, size in sizes.TRANSISTORS.items()}


@pytest.mark.parametrize("row", ROWS)
def test_each_finger_sits_between_its_drain_and_a_source(row):
    fingers, strips = all_rows()[row]
    assert len(strips) == len(fingers) + 1
    for position, device in enumerate(fingers):
        sides = {strips[position], strips[position + 1]}
        assert sides == {"S", sizes.DRAIN[device]}, (position, device, sides)


def test_pair_is_mirrored_with_its_halves_exchanged():
    fingers, strips = pair.pair_pattern("pair_p", "pair_n")
    swap = {"pair_p": "pair_n", "pair_n": "pair_p", "tp": "tn", "tn": "tp", "S": "S"}
    assert [swap[d] for d in reversed(fingers)] == fingers
    assert [swap[s] for s in reversed(strips)] == strips
    assert fingers[0] == "pair_p" and fingers[-1] == "pair_n"


def test_pair_interleaves_in_short_runs():
    fingers, _ = pair.pair_pattern("pair_p", "pair_n")
    assert max(len(list(run)) for _, run in itertools.groupby(fingers)) <= 4


def test_idle_switch_and_dummy_are_mirror_images():
    fingers, strips = common.side_pattern("idle", "run", "dummy")
    swap = {"idle": "dummy", "dummy": "idle", "run": "run", "tp": "tn", "tn": "tp", "source": "source", "S": "S"}
    assert [swap[d] for d in reversed(fingers)] == fingers
    assert [swap[s] for s in reversed(strips)] == strips


def test_steal_copy_sits_on_both_sides_of_its_diode():
    fingers, strips = bias.centred_pattern("steal_diode", "steal_copy")
    assert fingers == list(reversed(fingers))
    assert strips == list(reversed(strips))
    diode = [index for index, device in enumerate(fingers) if device == "steal_diode"]
    assert diode == list(range(diode[0], diode[0] + len(diode)))
    assert abs((diode[0] + diode[-1]) / 2 - (len(fingers) - 1) / 2) < 1e-9


@pytest.mark.parametrize("copy_fingers", [4, 5, 7, 8])
def test_steal_pattern_holds_other_finger_counts(copy_fingers):
    saved = dict(sizes.TRANSISTORS)
    try:
        sizes.TRANSISTORS["steal_copy"] = (2.0 * copy_fingers, 3, copy_fingers)
        fingers, strips = bias.centred_pattern("steal_diode", "steal_copy")
        assert fingers.count("steal_copy") == copy_fingers
        left = fingers.index("steal_diode")
        right = len(fingers) - 1 - max(index for index, device in enumerate(fingers) if device == "steal_diode")
        assert abs(left - right) <= 1
    finally:
        sizes.TRANSISTORS.clear()
        sizes.TRANSISTORS.update(saved)


def test_pmos_copy_has_its_load_at_both_ends():
    fingers, strips = bias.end_pattern("ratio_load", "ratio_copy")
    assert fingers == ["ratio_load", "ratio_copy", "ratio_copy", "ratio_load"]
    assert strips[0] == strips[-1] == "ratio_drain" and strips[2] == "ptat"


@pytest.mark.parametrize("group", list(sizes.MIRRORS))
def test_each_grid_holds_only_its_own_mirror(group):
    devices = sizes.MIRRORS[group]
    in_grid = {device for fingers, _ in pair.mirror_pattern(devices) for device in fingers}
    assert in_grid == set(devices)
    gates = {sizes.GATE[device] for device in devices}
    assert gates == {sizes.DRAIN[devices[0]]}, "every unit takes its gate from the grid's diode"
    assert len({sizes.TRANSISTORS[device][0] / sizes.TRANSISTORS[device][2] for device in devices}) == 1
    assert len({sizes.TRANSISTORS[device][1] for device in devices}) == 1


@pytest.mark.parametrize("group", list(sizes.MIRRORS))
def test_diode_units_sit_at_the_centre_of_their_grid(group):
    devices = sizes.MIRRORS[group]
    pitch = 2 * (sizes.TRANSISTORS[devices[0]][1] + 0.38)
    _, places = centroids(group)
    fingers = sizes.TRANSISTORS[devices[0]][2]
    # The odd finger of a diode sits at a row end, the units within their own width of the centre.
    paired = sorted(places[devices[0]], key=lambda spot: abs(spot[0]))[:fingers - fingers % 2]
    assert max(abs(x) for x, _ in paired) <= pitch * (fingers // 2) / 2 + pitch


@pytest.mark.parametrize("group", list(sizes.MIRRORS))
def test_mirror_units_balance_round_the_centre(group):
    found, _ = centroids(group)
    for device in sizes.MIRRORS[group][1:]:
        if sizes.TRANSISTORS[device][2] < 10:
            continue
        x, y = found[device]
        assert abs(x) < 1.5 and abs(y) < 1.0, (device, x, y)


def test_mirror_grid_refuses_too_many_odd_devices():
    saved = dict(sizes.TRANSISTORS)
    drains = dict(sizes.DRAIN)
    try:
        extra = [f"odd_{index}" for index in range(5)]
        for name in extra:
            sizes.TRANSISTORS[name] = (6, 0.5, 3)
            sizes.DRAIN[name] = name
        with pytest.raises(AssertionError, match="too many odd"):
            pair.mirror_pattern(["diode"] + extra)
    finally:
        sizes.TRANSISTORS.clear()
        sizes.TRANSISTORS.update(saved)
        sizes.DRAIN.clear()
        sizes.DRAIN.update(drains)


def test_odd_middle_device_is_refused():
    saved = dict(sizes.TRANSISTORS)
    try:
        sizes.TRANSISTORS["run"] = (82, 0.13, 41)
        with pytest.raises(AssertionError):
            common.side_pattern("idle", "run", "dummy")
    finally:
        sizes.TRANSISTORS.clear()
        sizes.TRANSISTORS.update(saved)
