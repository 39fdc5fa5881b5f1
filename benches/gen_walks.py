"""Type out the input walks of grid.sp, scale.sp, headroom.sp and chain.sp (`make walks`).

Between two waypoints one input moves in 125 mV steps (0.5 V in chain.sp) while the others stay, so
each point starts from its neighbour's solution. The `vs` line of grid.sp, scale.sp and chain.sp is
the staircase in time.
"""
import re
from pathlib import Path

STEP = 0.125
HERE = Path(__file__).resolve().parent


def walk(waypoints, step=STEP):
    """Points from the first waypoint through every other, step apart along one input at a time."""
    pts = [tuple(waypoints[0])]
    for a, b in zip(waypoints, waypoints[1:]):
        if sum(u != v for u, v in zip(a, b)) > 1:
            raise ValueError(f"{a} -> {b} moves more than one input")
        n = round(max(abs(v - u) for u, v in zip(a, b)) / step)
        pts += [tuple(u + (v - u) * i / n for u, v in zip(a, b)) for i in range(1, n + 1)]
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

# the chain's X, Y1, Y2 over {-0.5, 0, +0.5}: 27 points, one layer of Y2 after another, from
# (0, 0, -0.5) (no path through all 27 can start at the centre)
CHAIN_STEP = 0.5
CHAIN_SOURCES = ("bxd xd", "by1 y1d", "by2 y2d")
CHAIN = [(0.0, 0.0, -0.5), (-0.5, 0.0, -0.5), (-0.5, -0.5, -0.5), (0.5, -0.5, -0.5), (0.5, 0.5, -0.5),
         (-0.5, 0.5, -0.5), (-0.5, 0.5, 0.0), (0.5, 0.5, 0.0), (0.5, 0.0, 0.0), (-0.5, 0.0, 0.0),
         (-0.5, -0.5, 0.0), (0.5, -0.5, 0.0), (0.5, -0.5, 0.5), (-0.5, -0.5, 0.5), (-0.5, 0.0, 0.5),
         (0.5, 0.0, 0.5), (0.5, 0.5, 0.5), (-0.5, 0.5, 0.5)]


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
    decks = [(deck, walk(wp), ("bxd xd", "byd yd")) for deck, wp in WALKS.items()]
    decks.append(("chain.sp", walk(CHAIN, CHAIN_STEP), CHAIN_SOURCES))
    for deck, pts, sources in decks:
        path = HERE / deck
        text = path.read_text()
        for k, src in enumerate(sources):
            values = [p[k] for p in pts]
            text, n = re.subn(rf"^{src} 0 v = pwl\(v\(s\), [^)]*\)$", pwl(src, values), text,
                              flags=re.M)
            if n != 1:
                raise SystemExit(f"{deck}: no single '{src}' line to rewrite")
        if deck in STAIRS + ("chain.sp",):
            text, n = re.subn(r"^vs s 0 .*$", staircase(len(pts)), text, flags=re.M)
            if n != 1:
                raise SystemExit(f"{deck}: no single 'vs s 0' line to rewrite")
        path.write_text(text)
        print(f"wrote {deck}: {len(pts)} points")


if __name__ == "__main__":
    main()
