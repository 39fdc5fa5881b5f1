"""Type out the input walks of grid.sp, scale.sp and headroom.sp (`make walks`).

Between two waypoints one input moves in 125 mV steps while the other stays, so each point starts
from its neighbour's solution. The `vs` line of grid.sp and scale.sp is the staircase in time.
"""
import re
from pathlib import Path

STEP = 0.125
HERE = Path(__file__).resolve().parent


def walk(waypoints):
    """Points from the first waypoint through every other, STEP apart along one input at a time."""
    pts = [waypoints[0]]
    for (x0, y0), (x1, y1) in zip(waypoints, waypoints[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"{(x0, y0)} -> {(x1, y1)} moves both inputs")
        n = round(max(abs(x1 - x0), abs(y1 - y0)) / STEP)
        pts += [(x0 + (x1 - x0) * i / n, y0 + (y1 - y0) * i / n) for i in range(1, n + 1)]
    return pts


def grid_waypoints():
    """From (0, -0.5) to the first row's start, then the 9 rows of Y, X alternating in direction."""
    wp = [(0.0, -0.5), (-0.5, -0.5)]
    ys = [-0.5 + STEP * k for k in range(9)]
    for k, y in enumerate(ys):
        x_end = 0.5 if k % 2 == 0 else -0.5
        if k:
            wp.append((-x_end, y))
        wp.append((x_end, y))
    return wp


WALKS = {
    # the 9 by 9 grid: 85 points
    "grid.sp": grid_waypoints(),
    # (0, +0.5), then (+,+), (+,-), (-,-), (-,+): 29 points
    "scale.sp": [(0.0, 0.5), (0.5, 0.5), (0.5, -0.5), (-0.5, -0.5), (-0.5, 0.5)],
    # rows Y = -0.5, 0, +0.5 and the edges between them: 37 points
    "headroom.sp": [(0.0, -0.5), (-0.5, -0.5), (0.5, -0.5), (0.5, 0.0), (-0.5, 0.0),
                    (-0.5, 0.5), (0.5, 0.5)],
}


# the staircase: point k is reached HOLD_US after the previous one, RAMP_US of that a 125 mV ramp,
# and read at the end of its hold, t = (k + 1) * HOLD_US, where point 0 is the operating point
HOLD_US, RAMP_US = 20, 5
STAIRS = ("grid.sp", "scale.sp")


def staircase(npoints):
    """The `vs` line: s held at 0 until HOLD_US, then one step every HOLD_US to npoints - 1."""
    pairs = ["0 0", f"{HOLD_US}u 0"]
    for k in range(1, npoints):
        pairs += [f"{HOLD_US * k + RAMP_US}u {k}", f"{HOLD_US * (k + 1)}u {k}"]
    return "vs s 0 pwl(" + " ".join(pairs) + ")"


def pwl(name, values):
    return f"{name} 0 v = pwl(v(s), " + ", ".join(f"{i},{v:g}" for i, v in enumerate(values)) + ")"


def main():
    for deck, wp in WALKS.items():
        pts = walk(wp)
        path = HERE / deck
        text = path.read_text()
        for src, values in (("bxd xd", [p[0] for p in pts]), ("byd yd", [p[1] for p in pts])):
            text, n = re.subn(rf"^{src} 0 v = pwl\(v\(s\), [^)]*\)$", pwl(src, values), text,
                              flags=re.M)
            if n != 1:
                raise SystemExit(f"{deck}: no single '{src}' line to rewrite")
        if deck in STAIRS:
            text, n = re.subn(r"^vs s 0 .*$", staircase(len(pts)), text, flags=re.M)
            if n != 1:
                raise SystemExit(f"{deck}: no single 'vs s 0' line to rewrite")
        path.write_text(text)
        print(f"wrote {deck}: {len(pts)} points")


if __name__ == "__main__":
    main()
