"""Writes doc/range_first.png, the first stage's transfers from make range at slow_cold and fast_hot.

The plot is drawn in ImageMagick's vector language and rendered by convert, since the kit's Python
has no plotting package.
"""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "range_first"
OUTPUT = ROOT / "doc" / "range_first.png"
CORNERS = ("slow_cold", "fast_hot")
SWEEPS = (("a", "path A alone", "#1f5fa8"), ("split", "split over A and B", "#c0392b"))
LIMIT_MV = 300

X_RANGE = (-60.0, 60.0)
Y_RANGE = (-600.0, 600.0)
PANEL_WIDTH = 380
PANEL_HEIGHT = 280
MARGIN_LEFT = 64
MARGIN_TOP = 36
GAP = 40
WIDTH = MARGIN_LEFT + 2 * PANEL_WIDTH + GAP + 16
HEIGHT = MARGIN_TOP + PANEL_HEIGHT + 76
FONT = "font 'DejaVu-Sans' fill black stroke none"


def read_transfer(path):
    """Differential gate offset and out_a - out_b, both in mV."""
    rows = path.read_text().split("\n")
    names = rows[0].split()
    offset = names.index("reach_input")
    out_a = names.index("reach_out_a")
    out_b = names.index("reach_out_b")
    points = []
    for row in rows[1:]:
        fields = row.split()
        if fields:
            points.append((1e3 * float(fields[offset]), 1e3 * (float(fields[out_a]) - float(fields[out_b]))))
    if len(points) < 3:
        raise ValueError(f"{path}: fewer than three points")
    return points


def read_figures(path):
    figures = {}
    for line in path.read_text().split("\n"):
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def group(*commands):
    return ["push graphic-context", *commands, "pop graphic-context"]


def text(x, y, label, size=12, anchor="middle"):
    return group(f"{FONT} font-size {size} text-anchor {anchor}", f"text {x:.1f},{y:.1f} '{label}'")


def panel(corner, left):
    def x_pixel(value):
        return left + (value - X_RANGE[0]) / (X_RANGE[1] - X_RANGE[0]) * PANEL_WIDTH

    def y_pixel(value):
        return MARGIN_TOP + (Y_RANGE[1] - value) / (Y_RANGE[1] - Y_RANGE[0]) * PANEL_HEIGHT

    run = RUNS / corner
    figures = read_figures(run / "run.log")
    bottom = MARGIN_TOP + PANEL_HEIGHT
    commands = text(left + PANEL_WIDTH / 2, MARGIN_TOP - 12, corner, size=15)

    # grid and ticks
    grid = ["stroke '#dddddd' stroke-width 1 fill none"]
    for value in range(-60, 61, 20):
        grid.append(f"line {x_pixel(value):.1f},{MARGIN_TOP} {x_pixel(value):.1f},{bottom}")
        commands += text(x_pixel(value), bottom + 18, str(value))
    for value in range(-400, 401, 200):
        grid.append(f"line {left},{y_pixel(value):.1f} {left + PANEL_WIDTH},{y_pixel(value):.1f}")
        commands += text(left - 6, y_pixel(value) + 4, str(value), anchor="end")
    commands += group(*grid)
    limits = ["stroke '#555555' stroke-width 1 stroke-dasharray 6 4 fill none"]
    for value in (-LIMIT_MV, LIMIT_MV):
        limits.append(f"line {left},{y_pixel(value):.1f} {left + PANEL_WIDTH},{y_pixel(value):.1f}")
    commands += group(*limits)

    # transfers, with a dot at each reach
    for sweep, _, colour in SWEEPS:
        points = read_transfer(run / f"transfer_{sweep}.txt")
        line = " ".join(f"{x_pixel(x):.1f},{y_pixel(y):.1f}" for x, y in points if X_RANGE[0] <= x <= X_RANGE[1])
        commands += group(f"stroke '{colour}' stroke-width 2 fill none", f"polyline {line}")
        for side, sign in (("up", 1), ("down", -1)):
            reach = sign * figures[f"reach_{sweep}_{side}_mv"]
            x, y = min(points, key=lambda point: abs(point[1] - reach))
            commands += group(f"fill '{colour}' stroke none",
                              f"circle {x_pixel(x):.1f},{y_pixel(y):.1f} {x_pixel(x) + 4:.1f},{y_pixel(y):.1f}")

    commands += group("stroke black stroke-width 1 fill none",
                      f"rectangle {left},{MARGIN_TOP} {left + PANEL_WIDTH},{bottom}")
    return commands


def main():
    commands = [f"viewbox 0 0 {WIDTH} {HEIGHT}"]
    commands += group("fill white stroke none", f"rectangle 0,0 {WIDTH},{HEIGHT}")
    for index, corner in enumerate(CORNERS):
        commands += panel(corner, MARGIN_LEFT + index * (PANEL_WIDTH + GAP))

    # axis labels and legend
    bottom = MARGIN_TOP + PANEL_HEIGHT
    commands += text(MARGIN_LEFT + PANEL_WIDTH + GAP / 2, bottom + 40, "gate offset, A less B (mV)", size=13)
    commands += group(f"translate 18,{MARGIN_TOP + PANEL_HEIGHT / 2}", "rotate -90",
                      f"{FONT} font-size 13 text-anchor middle", "text 0,0 'out_a - out_b (mV)'")
    x = MARGIN_LEFT
    for _, label, colour in SWEEPS:
        commands += group(f"stroke '{colour}' stroke-width 2 fill none", f"line {x},{bottom + 62} {x + 24},{bottom + 62}")
        commands += text(x + 30, bottom + 66, label, anchor="start")
        x += 170
    commands += group("stroke '#555555' stroke-width 1 stroke-dasharray 6 4 fill none",
                      f"line {x},{bottom + 62} {x + 24},{bottom + 62}")
    commands += text(x + 30, bottom + 66, f"+-{LIMIT_MV} mV, dots at each reach", anchor="start")

    drawing = RUNS / "range_first.mvg"
    drawing.write_text("\n".join(commands) + "\n")
    subprocess.run(["convert", "-size", f"{WIDTH}x{HEIGHT}", f"mvg:{drawing}", "-strip", f"png8:{OUTPUT}"],
                   check=True)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
