"""Copy of an extracted netlist with the schematic's gate model on every sg13 MOS."""

import re
import sys
from pathlib import Path


def main(source, target):
    text = Path(source).read_text()
    devices = len(re.findall(r"\bsg13_lv_[np]mos\b", text))
    changed, count = re.subn(r"\bpre_layout=0\b", "pre_layout=1", text)
    if devices == 0 or count != devices:
        print(f"prelayout_view: {source} has {devices} devices and {count} pre_layout=0 settings",
              file=sys.stderr)
        return 1
    Path(target).write_text(changed)
    print(f"prelayout_view: {count} devices set to pre_layout=1 in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
