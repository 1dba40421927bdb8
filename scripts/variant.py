"""Builds a variant of the design in build/variants/NAME and reruns tx and startup there."""

import argparse
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sim_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = ["design", "benches", "scupl", "scripts", "signoff"]
CONFIG = "signoff/scupl.toml"

# the core and the block files that it must include
CORE = "design/scupl_core.sp"
BLOCKS = ["scupl_quench.sp", "scupl_pair.sp", "scupl_tank.sp", "scupl_driver.sp", "scupl_bias.sp"]
DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos"}

# wire estimates doubled in the wires variant, by file and net
# The drawn core has no estimates of its own, its wiring comes from extraction.
WIRES = {"design/scupl.sp": ["e", "eb"]}

# The sign-off corners run tx at the temperatures of the configuration's own
# crossing rows as well, so only startup needs runs of its own there.
COLUMNS = ["tt", "ss_cold", "ff_hot", "ss_cold temp=85", "ff_hot temp=-40"]
CROSSINGS = [("ss_cold", "temp=85"), ("ff_hot", "temp=-40")]

SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


class VariantError(RuntimeError):
    pass


def statements(lines):
    """Groups of line numbers, one group for each SPICE statement with its continuations."""
    groups = []
    for number, line in enumerate(lines):
        if line.startswith("+") and groups:
            groups[-1].append(number)
        elif line.strip() and not line.lstrip().startswith("*"):
            groups.append([number])
    return groups


def words(lines, group):
    text = " ".join(lines[number].lstrip("+") for number in group)
    return re.split(r"\s+;|\s+\$ ", text)[0].split()


def append(lines, group, text):
    """Adds text to the end of a statement, ahead of any trailing comment."""
    last = lines[group[-1]]
    match = re.search(r"\s+(;|\$ ).*$", last)
    cut = match.start() if match else len(last.rstrip())
    lines[group[-1]] = last[:cut] + text + last[cut:]
    return lines[group[-1]].strip()


def prelayout(folder):
    """pre_layout=0 on every sg13_lv MOS of the core and its block files."""
    core = (folder / CORE).read_text().splitlines()
    included = [words(core, group)[1] for group in statements(core)
                if words(core, group)[0].lower() == ".include"]
    if sorted(included) != sorted(BLOCKS):
        raise VariantError(f"{CORE} includes {', '.join(included) or 'nothing'}, "
                           f"the variant expects {', '.join(BLOCKS)}")

    changed = []
    for name in [CORE] + [f"design/{block}" for block in BLOCKS]:
        path = folder / name
        lines = path.read_text().splitlines()
        count = 0
        for group in statements(lines):
            tokens = words(lines, group)
            if not tokens[0].lower().startswith("x"):
                continue
            if not DEVICES & {token.lower() for token in tokens}:
                continue
            if any(token.lower().startswith("pre_layout=") for token in tokens):
                raise VariantError(f"{name}: {tokens[0]} already sets pre_layout")
            changed.append((name, append(lines, group, " pre_layout=0")))
            count += 1
        path.write_text("\n".join(lines) + "\n")
        print(f"variant prelayout: {count} instances in {name}")
    if not changed:
        raise VariantError("no sg13_lv MOS instance found in the core")
    return changed


def doubled(value):
    match = re.fullmatch(r"(\d+\.?\d*|\.\d+)([fpan]?)", value, re.IGNORECASE)
    if not match:
        raise VariantError(f"cannot read the capacitance {value!r}")
    return f"{2 * float(match.group(1)):g}{match.group(2)}"


def wires(folder):
    """Doubles the cparasitic estimate on each named net."""
    changed = []
    for name, nets in WIRES.items():
        path = folder / name
        lines = path.read_text().splitlines()
        for net in nets:
            found = [group for group in statements(lines)
                     if len(words(lines, group)) >= 5 and words(lines, group)[1] == net
                     and words(lines, group)[3].lower() == "cparasitic"]
            if len(found) != 1:
                raise VariantError(f"{name}: {len(found)} cparasitic instances on {net}, "
                                   f"the variant expects one")
            group = found[0]
            line = lines[group[0]]
            match = re.search(r"\bc=(\S+)", line)
            if len(group) != 1 or not match:
                raise VariantError(f"{name}: the wire on {net} has no c= on its own line")
            lines[group[0]] = line[:match.start(1)] + doubled(match.group(1)) + line[match.end(1):]
            changed.append((name, lines[group[0]].strip()))
            print(f"variant wires: {name}: {line.strip()} -> {lines[group[0]].strip()}")
        path.write_text("\n".join(lines) + "\n")
    return changed


VARIANTS = {"baseline": lambda folder: [], "prelayout": prelayout, "wires": wires}


def present(folder, changed):
    """Checks that each changed line reached the netlists and decks that signoff ran."""
    texts = [path.read_text() for path in folder.glob("build/*/netlists/*.spice")]
    texts += [path.read_text() for path in folder.glob("build/*/spec/*/*/run.sp")]
    if not texts:
        raise VariantError("signoff wrote no netlist or deck in the variant")
    flat = [" ".join(text.split()).lower() for text in texts]
    for name, line in changed:
        wanted = " ".join(re.split(r"\s+;|\s+\$ ", line)[0].split()).lower()
        if not any(wanted in text for text in flat):
            raise VariantError(f"the changed line of {name} is in no netlist that ran: {line}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("name", choices=sorted(VARIANTS))
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("-j", dest="cores", default="2")
    options = parser.parse_args()

    folder = ROOT / "build" / "variants" / options.name
    if folder.exists():
        shutil.rmtree(folder)
    for name in FOLDERS:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    try:
        changed = VARIANTS[options.name](folder)
    except VariantError as error:
        print(f"variant {options.name}: {error}", file=sys.stderr)
        return 1

    common = ["--samples", "0", "-j", options.cores]
    commands = [[options.signoff, "sim", CONFIG, "tx", "startup", "--corner", "tt,ss_cold,ff_hot",
                 "--out", "build/corners"] + common]
    for corner, setting in CROSSINGS:
        commands.append([options.signoff, "sim", CONFIG, "startup", "--corner", corner, "--at", setting,
                         "--out", f"build/{corner}_{setting.replace('=', '_')}"] + common)

    lines, failed, times = sim_table.run(commands, folder / "sim.log", cwd=folder)
    text, passed = sim_table.report(lines, failed, times, ["tx", "startup"], COLUMNS,
                                    f"Variant {options.name}")
    try:
        present(folder, changed)
    except VariantError as error:
        text.append(f"NOT APPLIED: {error}")
        passed = False
    (folder / "table.md").write_text("\n".join(text) + "\n")
    print("\n" + "\n".join(text))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
