import math
import struct
import zlib

import pytest

from moutra import plot
from moutra.plot import PlotError, Series

RED = (200, 0, 0)
BLUE = (0, 0, 200)

# plot area of the default canvas, from the margins 40, 16, 16 and 32
LEFT, TOP, RIGHT, BOTTOM = 40, 16, 623, 367


def chunks(data: bytes) -> list:
    """Every chunk of a PNG as (kind, payload), each CRC checked."""
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    found, at = [], 8
    while at < len(data):
        length, = struct.unpack(">I", data[at:at + 4])
        kind, payload = data[at + 4:at + 8], data[at + 8:at + 8 + length]
        crc, = struct.unpack(">I", data[at + 8 + length:at + 12 + length])
        assert crc == zlib.crc32(kind + payload) & 0xFFFFFFFF, kind
        found.append((kind, payload))
        at += 12 + length
    assert at == len(data)
    return found


def pixels(data: bytes) -> tuple:
    """Width, height and a reader of (column, row) colours of an unfiltered RGB PNG."""
    found = dict(chunks(data))
    width, height, depth, kind, _, _, _ = struct.unpack(">IIBBBBB", found[b"IHDR"])
    assert (depth, kind) == (8, 2)
    raw = zlib.decompress(found[b"IDAT"])
    stride = 1 + 3 * width
    assert len(raw) == stride * height
    assert all(raw[row * stride] == 0 for row in range(height))

    def colour(column, row):
        start = row * stride + 1 + 3 * column
        return tuple(raw[start:start + 3])
    return width, height, colour


def written(tmp_path, series, x_range=(0, 1), y_range=(0, 1), x_ticks=(), y_ticks=()):
    path = tmp_path / "plot.png"
    plot.write(path, series, x_range, y_range, x_ticks, y_ticks)
    return path.read_bytes()


# file format

def test_png_has_signature_size_and_crcs(tmp_path):
    data = written(tmp_path, [Series([0, 1], [0, 1], RED)])
    kinds = [kind for kind, _ in chunks(data)]
    assert kinds[0] == b"IHDR" and kinds[-1] == b"IEND" and b"IDAT" in kinds
    width, height, _ = pixels(data)
    assert (width, height) == (640, 400)


def test_same_input_gives_the_same_bytes(tmp_path):
    series = [Series([0, 0.5, 1], [0.2, 0.9, 0.4], RED, markers=True)]
    assert written(tmp_path, series) == written(tmp_path, series)


# drawing

def test_diagonal_runs_corner_to_corner(tmp_path):
    _, _, colour = pixels(written(tmp_path, [Series([0, 1], [0, 1], RED)]))
    assert colour(LEFT, BOTTOM) == RED
    assert colour(RIGHT, TOP) == RED
    assert colour(LEFT + 2, TOP + 2) == (255, 255, 255)


def test_horizontal_series_lights_its_row(tmp_path):
    # y = 1/3 falls on row 367 - 351 / 3 = 250
    _, _, colour = pixels(written(tmp_path, [Series([0, 1], [1 / 3, 1 / 3], BLUE)]))
    assert all(colour(column, 250) == BLUE for column in range(LEFT, RIGHT + 1))
    assert colour(300, 246) == (255, 255, 255)
    assert colour(300, 254) == (255, 255, 255)


def test_series_is_cut_at_the_plot_area(tmp_path):
    _, _, colour = pixels(written(tmp_path, [Series([0, 2], [0.5, 0.5], RED)]))
    assert colour(RIGHT, 192) == RED or colour(RIGHT, 191) == RED
    assert all(colour(column, row) != RED for column in range(RIGHT + 1, 640) for row in range(186, 198))


def test_nan_breaks_the_line(tmp_path):
    _, _, colour = pixels(written(tmp_path, [Series([0, 0.5, 1], [1 / 3, math.nan, 1 / 3], BLUE)]))
    assert colour(LEFT, 250) == BLUE and colour(RIGHT, 250) == BLUE
    assert colour(331, 250) == (255, 255, 255)


def test_marker_is_a_square_on_the_point(tmp_path):
    _, _, colour = pixels(written(tmp_path, [Series([0.5], [1 / 3], RED, markers=True)]))
    column = round(LEFT + 0.5 * (RIGHT - LEFT))
    assert all(colour(column + dx, 250 + dy) == RED for dx in (-2, 0, 2) for dy in (-2, 0, 2))
    assert colour(column + 4, 250) == (255, 255, 255)


def test_ticks_sit_outside_the_axes(tmp_path):
    # x = 0.2 falls on column 40 + 0.2 * 583 = 156.6, y = 1/3 on row 250
    _, _, colour = pixels(written(tmp_path, [Series([0, 1], [0, 0], RED)], x_ticks=[0.2], y_ticks=[1 / 3]))
    assert colour(157, BOTTOM + 4) == (0, 0, 0)
    assert colour(157, BOTTOM + 10) == (255, 255, 255)
    assert colour(LEFT - 4, 250) == (0, 0, 0)
    assert colour(LEFT - 10, 250) == (255, 255, 255)
    assert colour(157, 100) == plot.GRID


def test_later_series_is_drawn_on_top(tmp_path):
    first = Series([0, 1], [1 / 3, 1 / 3], RED)
    second = Series([0, 1], [1 / 3, 1 / 3], BLUE)
    _, _, colour = pixels(written(tmp_path, [first, second]))
    assert colour(300, 250) == BLUE
    _, _, colour = pixels(written(tmp_path, [second, first]))
    assert colour(300, 250) == RED


# refused input

@pytest.mark.parametrize("series, message", [
    ([], "no series"),
    ([Series([], [], RED)], "empty"),
    ([Series([0, 1], [math.nan, math.nan], RED)], "no finite point"),
    ([Series([0, math.inf], [math.nan, 1], RED)], "no finite point"),
    ([Series([0, 1], [0.5], RED)], "2 x values and 1 y values"),
    ([Series([0, 1], [0, 1], (256, 0, 0))], "colour"),
    ([Series([0, 1], [0, 1], (0, 0))], "colour"),
])
def test_bad_series_raise(tmp_path, series, message):
    with pytest.raises(PlotError, match=message):
        written(tmp_path, series)


@pytest.mark.parametrize("x_range, y_range, x_ticks, y_ticks, message", [
    ((1, 0), (0, 1), (), (), "x range"),
    ((0, 0), (0, 1), (), (), "x range"),
    ((0, 1), (0, math.nan), (), (), "y range"),
    ((0, 1), (0, 1), (1.001,), (), "x tick"),
    ((0, 1), (0, 1), (), (-0.001,), "y tick"),
])
def test_bad_frame_raises(tmp_path, x_range, y_range, x_ticks, y_ticks, message):
    with pytest.raises(PlotError, match=message):
        written(tmp_path, [Series([0, 1], [0, 1], RED)], x_range, y_range, x_ticks, y_ticks)


def test_ticks_on_the_range_ends_are_taken(tmp_path):
    written(tmp_path, [Series([0, 1], [0, 1], RED)], x_ticks=(0, 1), y_ticks=(0, 1))


def test_clip_misses_a_segment_outside():
    assert plot.clip_segment((-5, -5), (-1, -1), (0, 0, 10, 10)) is None
    assert plot.clip_segment((-5, 5), (15, 5), (0, 0, 10, 10)) == ((0, 5), (10, 5))
