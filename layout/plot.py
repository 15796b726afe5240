# Core layout picture

import os
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(os.path.abspath(__file__)).parent.parent
GDS = ROOT / "build" / "gds" / "ramp_core.gds"
PICTURE = ROOT / "doc" / "ramp_core_layout.png"

LAYERS = [
    ("NWell", (31, 0), "#f0e68c"),
    ("Activ", (1, 0), "#2e8b57"),
    ("Poly resistor", (128, 0), "#8b4513"),
    ("GatPoly", (5, 0), "#d62728"),
    ("Metal1", (8, 0), "#1f77b4"),
    ("Metal2", (10, 0), "#ff7f0e"),
    ("Metal3", (30, 0), "#9467bd"),
    ("Metal4", (50, 0), "#17becf"),
    ("Metal5", (67, 0), "#7f7f7f"),
    ("TopMetal1", (126, 0), "#bcbd22"),
]

if not GDS.exists():
    sys.exit(f"plot: {GDS.relative_to(ROOT)} is missing, run make gds first")

# Flatten the top cell
print(f"plot: reading {GDS.relative_to(ROOT)}")
top = gdstk.read_gds(str(GDS)).top_level()[0]
(x0, y0), (x1, y1) = top.bounding_box()

# Draw the layers bottom up
figure, axes = plt.subplots(figsize=(11, 5.0))
for name, (layer, datatype), color in LAYERS:
    polygons = top.get_polygons(layer=layer, datatype=datatype)
    for polygon in polygons:
        axes.fill(*polygon.points.T, color=color, alpha=0.45, linewidth=0)
    print(f"plot: {name} {len(polygons)} shapes")
axes.axvline(0, color="black", linestyle="--", linewidth=0.6)
axes.set_xlim(x0 - 1, x1 + 1)
axes.set_ylim(y0 - 1, y1 + 1)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title(f"ramp_core, {x1 - x0:.1f} um by {y1 - y0:.1f} um, mirror axis dashed", fontsize=10)
axes.legend(handles=[Patch(color=color, alpha=0.6, label=name) for name, _, color in LAYERS],
            loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=10, fontsize=7, frameon=False)
figure.tight_layout()
figure.savefig(PICTURE, dpi=110)
print(f"plot: wrote {PICTURE.relative_to(ROOT)}, {PICTURE.stat().st_size // 1024} kB")
