#!/usr/bin/env python3
"""Plots a drawn block from its GDS (flattened) by layer, for the documentation:

    python3 layout/plot.py build/gds/tq_core.gds doc/layout_core.png
"""
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer: (name, colour, alpha), drawn in this order
LAYERS = [((1, 0), "Activ", "#2e8b57", 0.5), ((5, 0), "GatPoly", "#cc3333", 0.7),
          ((8, 0), "Metal1", "#3366cc", 0.35), ((10, 0), "Metal2", "#999933", 0.35),
          ((30, 0), "Metal3", "#cc66cc", 0.35), ((50, 0), "Metal4", "#ff9900", 0.45),
          ((67, 0), "Metal5", "#33aaaa", 0.35), ((126, 0), "TopMetal1", "#8855cc", 0.25)]


def main(gds, png):
    lib = gdstk.read_gds(gds)
    tops = lib.top_level()
    if len(tops) != 1:
        raise SystemExit(f"plot.py: {gds} has {len(tops)} top cells")
    top = tops[0].copy(tops[0].name + "_flat").flatten()
    fig, ax = plt.subplots(figsize=(7.5, 7.2), dpi=100)
    for (layer, dtype), name, colour, alpha in LAYERS:
        polys = [p.points for p in top.polygons if (p.layer, p.datatype) == (layer, dtype)]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none",
                                             alpha=alpha, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{tops[0].name} as drawn by layout/draw.py ({gds}); ports on the Metal4 spines "
                 "at the centre", fontsize=8)
    ax.legend(loc="upper right", fontsize=6, framealpha=0.8)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
