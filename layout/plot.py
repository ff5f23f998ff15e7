#!/usr/bin/env python3
"""puncap_input layout plot"""
import subprocess
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# drawn layers, bottom up, with their colours
LAYERS = [
    ("diff", (65, 20), "#2e8b57"),
    ("tap", (65, 44), "#9acd32"),
    ("poly", (66, 20), "#d62728"),
    ("met1", (68, 20), "#1f77b4"),
    ("met2", (69, 20), "#e377c2"),
    ("met3", (70, 20), "#ff7f0e"),
    ("capm", (89, 44), "#8c564b"),
    ("met4", (71, 20), "#9467bd"),
]


def script_commit(script="layout/puncap_input.py"):
    """The last commit that changed the layout script, with a mark if the work tree differs from it."""
    root = Path(__file__).resolve().parent.parent
    log = subprocess.run(["git", "log", "-1", "--format=%h", "--", script], cwd=root, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", script], cwd=root, capture_output=True, text=True)
    if log.returncode or status.returncode or not log.stdout.strip():
        raise SystemExit(f"plot: git cannot name the commit of {script}")
    return log.stdout.strip() + (" with local changes" if status.stdout.strip() else "")


def plot(source, target):
    cell = gdstk.read_gds(source).top_level()[0]
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    # draw each layer as one collection
    figure, axes = plt.subplots(figsize=(9, 3.6))
    for name, layer, colour in LAYERS:
        axes.add_collection(PolyCollection(shapes.get(layer, []), facecolors=colour,
                                           edgecolors="none", alpha=0.45, rasterized=True))
    for text in cell.labels:
        axes.annotate(text.text, text.origin, fontsize=7, ha="center", va="center",
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})

    # frame and legend
    (left, bottom), (right, top) = cell.bounding_box()
    axes.set_xlim(left - 2, right + 2)
    axes.set_ylim(bottom - 2, top + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {right - left:.1f} um x {top - bottom:.1f} um, "
                   f"drawn by layout/puncap_input.py at commit {script_commit()}", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(handles=[Patch(color=colour, alpha=0.6, label=name) for name, _, colour in LAYERS],
                loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=150)
    print(f"wrote {target}")


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
