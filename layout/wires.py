"""Wire resistance from drawn geometry: straight segments, via arrays, and the drops along a bus
that feeds taps from one point.

Sheet and via resistances typed in from the kit's file
$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf (RPSQ, RPV; typical):
"""

SHEET_OHM = {"M1": 0.110, "M2": 0.088, "M3": 0.088, "M4": 0.088, "M5": 0.088,
             "TM1": 0.018, "TM2": 0.011}
VIA_OHM = {"V1": 9.0, "V2": 9.0, "V3": 9.0, "V4": 9.0, "TV1": 2.2, "TV2": 1.1}


def segment_ohm(metal, length, width):
    """Resistance of a straight wire: sheet resistance times squares (length / width, um)."""
    if metal not in SHEET_OHM:
        raise ValueError(f"unknown metal {metal!r}")
    if not (width > 0) or not (length >= 0):
        raise ValueError(f"bad wire {metal} length {length} width {width}")
    return SHEET_OHM[metal] * length / width


def via_ohm(via, count):
    if via not in VIA_OHM:
        raise ValueError(f"unknown via {via!r}")
    if int(count) != count or count < 1:
        raise ValueError(f"bad via count {count}")
    return VIA_OHM[via] / count


def path_ohm(segments, vias=()):
    """segments: (metal, length, width) in series; vias: (via, count) in series."""
    return sum(segment_ohm(*s) for s in segments) + sum(via_ohm(*v) for v in vias)


def lead_pct(leads, string_ohm):
    """Series resistance of a string's leads as a percentage of the string.

    leads: (segments, vias) of each lead in series with the string (see path_ohm)."""
    if not leads:
        raise ValueError("no lead")
    if not (string_ohm > 0):
        raise ValueError(f"bad string resistance {string_ohm}")
    return 100 * sum(path_ohm(segs, vias) for segs, vias in leads) / string_ohm


def bus_drops(taps, feed, ohm_per_um):
    """Voltage drop from the feed point to each tap of a straight bus.

    taps: list of (position um, current A), each drawing its current through the bus from the
    feed at position `feed`. Returns the drops (V) in the order of taps. The current in the bus
    at a point is the sum of the taps beyond it, on that side of the feed."""
    if not (ohm_per_um > 0):
        raise ValueError(f"bad bus resistance {ohm_per_um}")
    for p, i in taps:
        if i < 0:
            raise ValueError(f"negative tap current {i} at {p}")
    drops = []
    for p, _ in taps:
        side = [(q, i) for q, i in taps if (q - feed) * (p - feed) > 0 or q == p]
        v = 0.0
        for q, i in side:
            # the current of tap q flows over the part of feed..p that also lies in feed..q
            reach = min(abs(q - feed), abs(p - feed)) if (q - feed) * (p - feed) >= 0 else 0.0
            v += i * reach * ohm_per_um
        drops.append(v)
    return drops


def weighted_mean(values, weights):
    if len(values) != len(weights) or not values:
        raise ValueError("values and weights differ in length or are empty")
    total = sum(weights)
    if not (total > 0):
        raise ValueError("weights sum to zero")
    return sum(v * w for v, w in zip(values, weights)) / total


def vbe_skew(units, buses, spines):
    """Current-weighted mean of the feed drops that lower each unit's base-emitter voltage, on the
    OP side less the ON side (V).

    units: dicts with side ('OP' or 'ON'), row, x, i (emitter current, A), e and b (nets), beta.
    buses: (row, net) -> (y, ohm_per_um, feed_x): the row's track of that net, fed at feed_x
    from the net's spine. spines: net -> (ohm_per_um, feed_y): the spine, fed at feed_y.
    The emitter current flows out through the emitter track and spine to the feed; the base
    current (i / beta) comes in from the base net's feed: both drops lower the unit's VBE."""
    load = {}
    for u in units:
        if u["side"] not in ("OP", "ON"):
            raise ValueError(f"unit side {u['side']!r}")
        if not (u["beta"] > 0):
            raise ValueError(f"bad beta {u['beta']}")
        load.setdefault((u["row"], u["e"]), []).append((u, u["i"]))
        load.setdefault((u["row"], u["b"]), []).append((u, u["i"] / u["beta"]))
    drop = {id(u): 0.0 for u in units}
    rows_of = {}
    for (row, net), taps in load.items():
        if (row, net) not in buses:
            raise ValueError(f"no track for {net} in row {row}")
        y, r_um, feed_x = buses[(row, net)]
        d = bus_drops([(u["x"], i) for u, i in taps], feed_x, r_um)
        for (u, _), v in zip(taps, d):
            drop[id(u)] += v
        rows_of.setdefault(net, []).append((row, y, sum(i for _, i in taps), taps))
    for net, rows in rows_of.items():
        if net not in spines:
            raise ValueError(f"no spine for {net}")
        r_um, feed_y = spines[net]
        d = bus_drops([(y, i) for _, y, i, _ in rows], feed_y, r_um)
        for (_, _, _, taps), v in zip(rows, d):
            for u, _ in taps:
                drop[id(u)] += v
    op = [u for u in units if u["side"] == "OP"]
    on = [u for u in units if u["side"] == "ON"]
    return (weighted_mean([drop[id(u)] for u in op], [u["i"] for u in op])
            - weighted_mean([drop[id(u)] for u in on], [u["i"] for u in on]))
