# ------------------------------------------------------------------------------
# standby_post.py  -  logic nodes at the rails in standby
# ------------------------------------------------------------------------------
# Reads standby.raw (ngspice ASCII raw file of the late window) in
# $SIGNOFF_DIR and checks that every net between the logic's cells
# (xlogic.NET, flip-flop outputs among them) ends within 10 % of VSS or VDD.
# A net left in between marks a flip-flop that lost its state and draws
# crowbar current; the run then fails. Nodes inside a cell, such as the
# middle of an off transistor stack, may rest anywhere and are not judged.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from kabdwa.waveform import raw_last_point  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    point = raw_last_point(os.path.join(folder, "standby.raw"))
    nodes = {name: value for name, value in point.items()
             if name.lower().startswith("v(xlogic.") and "." not in name[len("v(xlogic."):]}
    if not nodes:
        raise SystemExit("standby_post: no logic net in standby.raw")
    off_rail = {name: value for name, value in nodes.items() if 0.1 * vdd < value < 0.9 * vdd}
    for name, value in sorted(off_rail.items())[:20]:
        print(f"off rail: {name} at {value:.3f} V")
    print(f"{len(nodes)} logic nets checked, {len(off_rail)} off the rails")
    if off_rail:
        sys.exit(1)


if __name__ == "__main__":
    main()
