# ----------------------------------------------------------------------
# plot.py  line plots drawn by ImageMagick
# ----------------------------------------------------------------------

import math
import shutil
import subprocess
from dataclasses import dataclass

import numpy as np

WIDTH        = 640
PANEL        = 260
MARGIN_LEFT  = 70
MARGIN_RIGHT = 20
MARGIN_TOP   = 34
MARGIN_FOOT  = 44
FONT         = "DejaVu-Sans"
COLOURS      = ("#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad")


@dataclass
class Panel:
    title: str
    x_label: str
    y_label: str
    x: np.ndarray
    series: dict


def _ticks(low, high, count=5):
    span = high - low
    raw = span / count
    step = 10.0 ** math.floor(math.log10(raw))
    for factor in (1.0, 2.0, 2.5, 5.0, 10.0):
        if span / (step * factor) <= count:
            step *= factor
            break
    first = math.ceil(low / step - 1e-9) * step
    return np.arange(first, high + step * 1e-9, step), step


def _label(value, step):
    digits = max(0, -int(math.floor(math.log10(step))))
    return f"{value:.{digits}f}"


def _panel_commands(panel, top):
    left, right = MARGIN_LEFT, WIDTH - MARGIN_RIGHT
    upper, lower = top + MARGIN_TOP, top + PANEL - MARGIN_FOOT
    values = np.concatenate([np.asarray(y, dtype=float)
                             for y in panel.series.values()])
    y_low, y_high = float(values.min()), float(values.max())
    pad = 0.08 * (y_high - y_low) if y_high > y_low else 0.5
    y_low, y_high = min(0.0, y_low - pad), y_high + pad
    x_low, x_high = float(panel.x.min()), float(panel.x.max())

    def point(x, y):
        px = left + (x - x_low) / (x_high - x_low) * (right - left)
        py = lower - (y - y_low) / (y_high - y_low) * (lower - upper)
        return f"{px:.1f},{py:.1f}"

    commands = ["-stroke", "#999999", "-fill", "none", "-draw",
                f"rectangle {left},{upper} {right},{lower}"]

    # ticks and grid
    texts = []
    x_ticks, x_step = _ticks(x_low, x_high, 6)
    for x in x_ticks:
        px = point(x, y_low).split(",")[0]
        commands += ["-stroke", "#e0e0e0", "-draw",
                     f"line {px},{upper} {px},{lower}"]
        texts.append((float(px) - 14, lower + 16, _label(x, x_step)))
    y_ticks, y_step = _ticks(y_low, y_high, 5)
    for y in y_ticks:
        py = point(x_low, y).split(",")[1]
        commands += ["-stroke", "#e0e0e0", "-draw",
                     f"line {left},{py} {right},{py}"]
        texts.append((left - 44, float(py) + 4, _label(y, y_step)))

    # curves and legend
    for number, (name, y) in enumerate(panel.series.items()):
        colour = COLOURS[number % len(COLOURS)]
        line = " ".join(point(a, b) for a, b in zip(panel.x, y))
        commands += ["-stroke", colour, "-strokewidth", "2", "-fill", "none",
                     "-draw", f"polyline {line}", "-strokewidth", "1"]
        legend_y = lower - 10 - 16 * (len(panel.series) - 1 - number)
        commands += ["-draw", f"line {right - 150},{legend_y - 4} "
                              f"{right - 126},{legend_y - 4}"]
        texts.append((right - 120, legend_y, name))

    texts += [(left, top + 20, panel.title),
              ((left + right) / 2 - 40, lower + 34, panel.x_label),
              (6, upper - 8, panel.y_label)]
    commands += ["-stroke", "none", "-fill", "black", "-font", FONT,
                 "-pointsize", "12"]
    for x, y, text in texts:
        commands += ["-annotate", f"+{x:.0f}+{y:.0f}", text]
    return commands


def write_plot(path, panels):
    """Stacked panels into one PNG; raises when the picture is not made."""
    magick = shutil.which("magick") or shutil.which("convert")
    if magick is None:
        raise OSError("ImageMagick (magick) is not on PATH, so no plot")
    command = [magick, "-size", f"{WIDTH}x{PANEL * len(panels)}", "xc:white"]
    for number, panel in enumerate(panels):
        command += _panel_commands(panel, number * PANEL)
    command.append(str(path))
    done = subprocess.run(command, capture_output=True, text=True,
                          check=False)
    if done.returncode != 0 or not path.is_file() or path.stat().st_size == 0:
        raise OSError(f"ImageMagick failed to write {path}: "
                      f"{done.stderr.strip()[:200]}")
