# ------------------------------------------------------------------------------
# standby_post.py  -  logic nodes at the rails in standby
# ------------------------------------------------------------------------------
# Reads standby.raw (ngspice ASCII raw file of the late window) in
# $SIGNOFF_DIR and checks that every node of the logic (xlogic.*) ends within
# 10 % of VSS or VDD. A node left in between marks a flip-flop that lost its
# state and draws crowbar current; the run then fails.

import os
import sys


def read_last_point(path):
    with open(path) as stream:
        lines = stream.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise SystemExit(f"standby_post: {path} is not an ASCII raw file")
    names = [lines[start + index].split()[1] for index in range(count)]
    body = [line for line in lines[values_at:] if line.strip()]
    if len(body) < count or len(body) % count:
        raise SystemExit(f"standby_post: {path} ends inside a point")
    last = body[-count:]
    values = [float(last[0].split()[1])] + [float(line) for line in last[1:]]
    return dict(zip(names, values))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    point = read_last_point(os.path.join(folder, "standby.raw"))
    nodes = {name: value for name, value in point.items() if name.lower().startswith("v(xlogic.")}
    if not nodes:
        raise SystemExit("standby_post: no logic node in standby.raw")
    off_rail = {name: value for name, value in nodes.items() if 0.1 * vdd < value < 0.9 * vdd}
    for name, value in sorted(off_rail.items())[:20]:
        print(f"off rail: {name} at {value:.3f} V")
    print(f"{len(nodes)} logic nodes checked, {len(off_rail)} off the rails")
    if off_rail:
        sys.exit(1)


if __name__ == "__main__":
    main()
