"""Line plots written as RGB PNG files, with axes and tick marks but no text."""

import math
import struct
import zlib
from dataclasses import dataclass
from pathlib import Path

WIDTH = 640
HEIGHT = 400

# plot area margins in pixels: left, right, top, bottom
MARGINS = (40, 16, 16, 32)

WHITE = (255, 255, 255)
AXIS = (0, 0, 0)
GRID = (225, 225, 225)
TICK_PX = 6
LINE_PX = 2
MARKER_PX = 5

SIGNATURE = b"\x89PNG\r\n\x1a\n"


class PlotError(ValueError):
    pass


@dataclass(frozen=True)
class Series:
    xs: list
    ys: list
    colour: tuple
    markers: bool = False


# frame

def area(width: int = WIDTH, height: int = HEIGHT) -> tuple:
    """Left, top, right and bottom pixel of the plot area, all inside it."""
    left, right, top, bottom = MARGINS
    return left, top, width - 1 - right, height - 1 - bottom


def to_pixel(x: float, y: float, x_range: tuple, y_range: tuple, width: int = WIDTH, height: int = HEIGHT) -> tuple:
    """Column and row of a data point as floats, the first row at the top."""
    left, top, right, bottom = area(width, height)
    column = left + (x - x_range[0]) / (x_range[1] - x_range[0]) * (right - left)
    row = bottom - (y - y_range[0]) / (y_range[1] - y_range[0]) * (bottom - top)
    return column, row


class Canvas:
    def __init__(self, width: int, height: int, background=WHITE):
        self.width = width
        self.height = height
        self.pixels = bytearray(bytes(background) * (width * height))
        self.clip = (0, 0, width - 1, height - 1)

    def set(self, column: int, row: int, colour) -> None:
        left, top, right, bottom = self.clip
        if left <= column <= right and top <= row <= bottom:
            start = 3 * (row * self.width + column)
            self.pixels[start:start + 3] = bytes(colour)

    def get(self, column: int, row: int) -> tuple:
        start = 3 * (row * self.width + column)
        return tuple(self.pixels[start:start + 3])

    def block(self, column: int, row: int, size: int, colour) -> None:
        offset = (size - 1) // 2
        for dy in range(size):
            for dx in range(size):
                self.set(column - offset + dx, row - offset + dy, colour)

    def line(self, start: tuple, end: tuple, colour, thickness: int = 1) -> None:
        """Bresenham line between two pixel positions, cut to the clip rectangle first."""
        cut = clip_segment(start, end, self.clip)
        if cut is None:
            return
        (x0, y0), (x1, y1) = [(round(x), round(y)) for x, y in cut]
        dx, dy = abs(x1 - x0), -abs(y1 - y0)
        sx, sy = (1 if x1 > x0 else -1), (1 if y1 > y0 else -1)
        error = dx + dy
        while True:
            self.block(x0, y0, thickness, colour)
            if x0 == x1 and y0 == y1:
                return
            twice = 2 * error
            if twice >= dy:
                error += dy
                x0 += sx
            if twice <= dx:
                error += dx
                y0 += sy


def clip_segment(start: tuple, end: tuple, rectangle: tuple):
    """Liang-Barsky cut of a segment to a rectangle, or None when it misses."""
    left, top, right, bottom = rectangle
    (x0, y0), (x1, y1) = start, end
    dx, dy = x1 - x0, y1 - y0
    low, high = 0.0, 1.0
    for p, q in ((-dx, x0 - left), (dx, right - x0), (-dy, y0 - top), (dy, bottom - y0)):
        if p == 0:
            if q < 0:
                return None
            continue
        t = q / p
        if p < 0:
            low = max(low, t)
        else:
            high = min(high, t)
        if low > high:
            return None
    return (x0 + low * dx, y0 + low * dy), (x0 + high * dx, y0 + high * dy)


# checks

def check_range(name: str, limits: tuple) -> None:
    if len(limits) != 2 or not all(math.isfinite(value) for value in limits) or limits[0] >= limits[1]:
        raise PlotError(f"{name} range {limits!r} must be two finite values, low before high")


def check_ticks(name: str, ticks, limits: tuple) -> None:
    for tick in ticks:
        if not (math.isfinite(tick) and limits[0] <= tick <= limits[1]):
            raise PlotError(f"{name} tick {tick!r} lies outside {limits[0]:g} to {limits[1]:g}")


def check_series(index: int, series: Series) -> None:
    if len(series.xs) != len(series.ys):
        raise PlotError(f"series {index} has {len(series.xs)} x values and {len(series.ys)} y values")
    if not series.xs:
        raise PlotError(f"series {index} is empty")
    if not any(math.isfinite(x) and math.isfinite(y) for x, y in zip(series.xs, series.ys)):
        raise PlotError(f"series {index} has no finite point")
    if len(series.colour) != 3 or not all(isinstance(level, int) and 0 <= level <= 255 for level in series.colour):
        raise PlotError(f"series {index}: colour {series.colour!r} is not three levels of 0 to 255")


# drawing

def draw(series: list, x_range: tuple, y_range: tuple, x_ticks=(), y_ticks=(),
         width: int = WIDTH, height: int = HEIGHT) -> Canvas:
    """The canvas of a plot: grid and ticks at the given values, axes, then each series in order."""
    check_range("x", x_range)
    check_range("y", y_range)
    check_ticks("x", x_ticks, x_range)
    check_ticks("y", y_ticks, y_range)
    if not series:
        raise PlotError("there is no series to plot")
    for index, one in enumerate(series):
        check_series(index, one)
    left, top, right, bottom = area(width, height)
    if right - left < 10 or bottom - top < 10:
        raise PlotError(f"a {width} x {height} canvas leaves no room for the plot")

    canvas = Canvas(width, height)

    # grid and ticks
    for tick in x_ticks:
        column = round(to_pixel(tick, y_range[0], x_range, y_range, width, height)[0])
        canvas.line((column, top), (column, bottom), GRID)
        canvas.line((column, bottom + 1), (column, bottom + TICK_PX), AXIS)
    for tick in y_ticks:
        row = round(to_pixel(x_range[0], tick, x_range, y_range, width, height)[1])
        canvas.line((left, row), (right, row), GRID)
        canvas.line((left - TICK_PX, row), (left - 1, row), AXIS)

    # axes
    canvas.line((left - 1, top), (left - 1, bottom + 1), AXIS)
    canvas.line((left - 1, bottom + 1), (right, bottom + 1), AXIS)

    # Series are cut to the plot area. A point that is not finite breaks the line.
    canvas.clip = (left, top, right, bottom)
    for one in series:
        previous = None
        for x, y in zip(one.xs, one.ys):
            if not (math.isfinite(x) and math.isfinite(y)):
                previous = None
                continue
            here = to_pixel(x, y, x_range, y_range, width, height)
            if previous is not None:
                canvas.line(previous, here, one.colour, LINE_PX)
            elif not one.markers:
                canvas.block(round(here[0]), round(here[1]), LINE_PX, one.colour)
            if one.markers:
                canvas.block(round(here[0]), round(here[1]), MARKER_PX, one.colour)
            previous = here
    return canvas


# PNG

def chunk(kind: bytes, data: bytes) -> bytes:
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)


def encode(canvas: Canvas) -> bytes:
    """An 8-bit RGB PNG of the canvas, every row unfiltered."""
    stride = 3 * canvas.width
    rows = b"".join(b"\x00" + bytes(canvas.pixels[row * stride:(row + 1) * stride]) for row in range(canvas.height))
    header = struct.pack(">IIBBBBB", canvas.width, canvas.height, 8, 2, 0, 0, 0)
    return SIGNATURE + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(rows, 9)) + chunk(b"IEND", b"")


def write(path, series: list, x_range: tuple, y_range: tuple, x_ticks=(), y_ticks=(),
          width: int = WIDTH, height: int = HEIGHT) -> None:
    Path(path).write_bytes(encode(draw(series, x_range, y_range, x_ticks, y_ticks, width, height)))
