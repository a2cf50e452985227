from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.colors import ListedColormap
from matplotlib.figure import Figure
from matplotlib.patches import Patch

# one colour a bit, from the termination unit up to the MSB; dummies grey
PALETTE = [
    "#000000", "#e6194b", "#3cb44b", "#ffe119", "#0082c8", "#f58230", "#911eb4", "#46f0f0",
    "#f032e6", "#d2f53c", "#fabed4", "#008080", "#aa6e28", "#800000", "#808000",
]
DUMMY = "#a0a0a0"
SQUARE = 0.1
DPI = 100


def colour(code, bits):
    if code == bits:
        return PALETTE[0]
    return PALETTE[1 + code % (len(PALETTE) - 1)]


def positions(grid, bits, rings):
    """The codes of one side by row and column, dummies as bits + 1."""
    columns, rows = grid.shape
    codes = np.full((rows + 2 * rings, columns + 2 * rings), bits + 1)
    codes[rings:rings + rows, rings:rings + columns] = grid.T
    return codes


def render(grid, bits, rings, differential, title):
    columns, rows = grid.shape
    sides = [("P", grid), ("N", grid[::-1, :])] if differential else [("", grid)]
    colours = [colour(code, bits) for code in range(bits + 1)] + [DUMMY]
    count_x, count_y = columns + 2 * rings, rows + 2 * rings

    width = len(sides) * (count_x * SQUARE + 0.9) + 1.4
    height = max(count_y * SQUARE + 1.2, 0.22 * (bits + 2) + 0.8)
    figure = Figure(figsize=(width, height), dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    panels = figure.subplots(1, len(sides), squeeze=False)[0]

    # active column 0 and row 0 at the first active unit, as in the layout
    x = np.arange(-rings, columns + rings + 1) - 0.5
    y = np.arange(-rings, rows + rings + 1) - 0.5
    lines = max(0.1, min(0.6, 30 / max(count_x, count_y)))
    for axes, (letter, codes) in zip(panels, sides):
        axes.pcolormesh(x, y, positions(codes, bits, rings), cmap=ListedColormap(colours), vmin=-0.5,
                        vmax=bits + 1.5, edgecolors="white", linewidth=lines)
        axes.set_aspect("equal")
        axes.set_xlabel("column")
        axes.set_ylabel("row")
        if letter:
            axes.set_title(f"side {letter}")

    handles = [Patch(facecolor=colour(code, bits), label=f"bit {code}") for code in reversed(range(bits))]
    handles += [Patch(facecolor=colour(bits, bits), label="T"), Patch(facecolor=DUMMY, label="dummy")]
    figure.legend(handles=handles, loc="outside right center", fontsize="small")
    figure.suptitle(title)
    return figure


def write(plan, grid, build_dir):
    out = Path(build_dir) / f"{plan.cell}.png"
    columns, rows = grid.shape
    title = f"{plan.cell}: {columns} by {rows} active units a side, {plan.dummy_rings} dummy rings"
    render(grid, plan.bits, plan.dummy_rings, plan.differential, title).savefig(out, format="png")
    return out
