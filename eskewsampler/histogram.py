"""Histogram pictures"""

import math
import struct
import zlib
from dataclasses import dataclass, field

import numpy as np

# A 5 by 7 font drawn for these pictures, a row of five pixels a word; g, j, p, q, y and the comma
# take two rows below the line
GLYPHS = {
    " ": "..... ..... ..... ..... ..... ..... .....",
    "0": ".###. #...# #..## #.#.# ##..# #...# .###.",
    "1": "..#.. .##.. ..#.. ..#.. ..#.. ..#.. .###.",
    "2": ".###. #...# ....# ...#. ..#.. .#... #####",
    "3": "##### ...#. ..#.. ...#. ....# #...# .###.",
    "4": "...#. ..##. .#.#. #..#. ##### ...#. ...#.",
    "5": "##### #.... ####. ....# ....# #...# .###.",
    "6": "..##. .#... #.... ####. #...# #...# .###.",
    "7": "##### ....# ...#. ..#.. .#... .#... .#...",
    "8": ".###. #...# #...# .###. #...# #...# .###.",
    "9": ".###. #...# #...# .#### ....# ...#. .##..",
    "A": ".###. #...# #...# ##### #...# #...# #...#",
    "B": "####. #...# #...# ####. #...# #...# ####.",
    "C": ".###. #...# #.... #.... #.... #...# .###.",
    "D": "###.. #..#. #...# #...# #...# #..#. ###..",
    "E": "##### #.... #.... ####. #.... #.... #####",
    "F": "##### #.... #.... ####. #.... #.... #....",
    "G": ".###. #...# #.... #.### #...# #...# .####",
    "H": "#...# #...# #...# ##### #...# #...# #...#",
    "I": ".###. ..#.. ..#.. ..#.. ..#.. ..#.. .###.",
    "J": "..### ...#. ...#. ...#. ...#. #..#. .##..",
    "K": "#...# #..#. #.#.. ##... #.#.. #..#. #...#",
    "L": "#.... #.... #.... #.... #.... #.... #####",
    "M": "#...# ##.## #.#.# #.#.# #...# #...# #...#",
    "N": "#...# #...# ##..# #.#.# #..## #...# #...#",
    "O": ".###. #...# #...# #...# #...# #...# .###.",
    "P": "####. #...# #...# ####. #.... #.... #....",
    "Q": ".###. #...# #...# #...# #.#.# #..#. .##.#",
    "R": "####. #...# #...# ####. #.#.. #..#. #...#",
    "S": ".#### #.... #.... .###. ....# ....# ####.",
    "T": "##### ..#.. ..#.. ..#.. ..#.. ..#.. ..#..",
    "U": "#...# #...# #...# #...# #...# #...# .###.",
    "V": "#...# #...# #...# #...# #...# .#.#. ..#..",
    "W": "#...# #...# #...# #.#.# #.#.# #.#.# .#.#.",
    "X": "#...# #...# .#.#. ..#.. .#.#. #...# #...#",
    "Y": "#...# #...# .#.#. ..#.. ..#.. ..#.. ..#..",
    "Z": "##### ....# ...#. ..#.. .#... #.... #####",
    "a": "..... ..... .###. ....# .#### #...# .####",
    "b": "#.... #.... #.##. ##..# #...# #...# ####.",
    "c": "..... ..... .###. #.... #.... #...# .###.",
    "d": "....# ....# .##.# #..## #...# #...# .####",
    "e": "..... ..... .###. #...# ##### #.... .###.",
    "f": "..##. .#..# .#... ###.. .#... .#... .#...",
    "g": "..... ..... .#### #...# #...# #...# .#### ....# .###.",
    "h": "#.... #.... #.##. ##..# #...# #...# #...#",
    "i": "..#.. ..... .##.. ..#.. ..#.. ..#.. .###.",
    "j": "...#. ..... ..##. ...#. ...#. ...#. ...#. #..#. .##..",
    "k": "#.... #.... #..#. #.#.. ##... #.#.. #..#.",
    "l": ".##.. ..#.. ..#.. ..#.. ..#.. ..#.. .###.",
    "m": "..... ..... ##.#. #.#.# #.#.# #...# #...#",
    "n": "..... ..... #.##. ##..# #...# #...# #...#",
    "o": "..... ..... .###. #...# #...# #...# .###.",
    "p": "..... ..... ####. #...# #...# #...# ####. #.... #....",
    "q": "..... ..... .#### #...# #...# #...# .#### ....# ....#",
    "r": "..... ..... #.##. ##..# #.... #.... #....",
    "s": "..... ..... .#### #.... .###. ....# ####.",
    "t": ".#... .#... ###.. .#... .#... .#..# ..##.",
    "u": "..... ..... #...# #...# #...# #..## .##.#",
    "v": "..... ..... #...# #...# #...# .#.#. ..#..",
    "w": "..... ..... #...# #...# #.#.# #.#.# .#.#.",
    "x": "..... ..... #...# .#.#. ..#.. .#.#. #...#",
    "y": "..... ..... #...# #...# #...# #...# .#### ....# .###.",
    "z": "..... ..... ##### ...#. ..#.. .#... #####",
    ".": "..... ..... ..... ..... ..... .##.. .##..",
    ",": "..... ..... ..... ..... ..... .##.. .##.. ..#.. .#...",
    "-": "..... ..... ..... ##### ..... ..... .....",
    "+": "..... ..#.. ..#.. ##### ..#.. ..#.. .....",
    "(": "...#. ..#.. .#... .#... .#... ..#.. ...#.",
    ")": ".#... ..#.. ...#. ...#. ...#. ..#.. .#...",
    "/": "..... ....# ...#. ..#.. .#... #.... .....",
    ":": "..... .##.. .##.. ..... .##.. .##.. .....",
    "=": "..... ..... ##### ..... ##### ..... .....",
    "%": "##... ##..# ...#. ..#.. .#... #..## ...##",
    "<": "...#. ..#.. .#... #.... .#... ..#.. ...#.",
    ">": ".#... ..#.. ...#. ....# ...#. ..#.. .#...",
    "_": "..... ..... ..... ..... ..... ..... #####",
    "'": "..#.. ..#.. .#... ..... ..... ..... .....",
}
GLYPH_WIDTH = 5
LINE_HEIGHT = 9
SCALE = 2

WHITE = (255, 255, 255)
BLACK = (0, 0, 0)
GREY = (200, 200, 200)
BARS = (70, 110, 170)
LIMIT = (200, 30, 30)

PANEL_WIDTH = 600
PANEL_HEIGHT = 340
MARGINS = {"left": 70, "right": 24, "top": 64, "bottom": 66}
TARGET_TICKS = 7


class PictureError(ValueError):
    pass


@dataclass
class Panel:
    """One histogram: a title above, an axis label below, limits drawn as dashed lines."""
    title: str
    axis: str
    values: list
    limits: list = field(default_factory=list)
    symmetric: bool = False
    note: str = ""
    bins: int = 24


def glyph(character):
    if character not in GLYPHS:
        raise PictureError(f"the picture's font has no {character!r}")
    return [[pixel == "#" for pixel in row] for row in GLYPHS[character].split()]


def text_width(text, scale=SCALE):
    return len(text) * (GLYPH_WIDTH + 1) * scale - scale


def draw_text(pixels, x, y, text, colour=BLACK, scale=SCALE, right=None):
    """Text with its top left corner at x, y, refused if it would pass right."""
    if right is not None and x + text_width(text, scale) > right:
        raise PictureError(f"the text {text!r} is too long for its panel")
    for index, character in enumerate(text):
        left = x + index * (GLYPH_WIDTH + 1) * scale
        for row, bits in enumerate(glyph(character)):
            for column, bit in enumerate(bits):
                if bit:
                    top, start = y + row * scale, left + column * scale
                    pixels[top:top + scale, start:start + scale] = colour


def nice_step(span, count):
    """The step of 1, 2, 2.5 or 5 times a power of ten that cuts span into at most count parts."""
    if span <= 0 or not math.isfinite(span):
        raise PictureError(f"cannot divide a span of {span}")
    power = 10.0 ** math.floor(math.log10(span / count))
    for factor in (1, 2, 2.5, 5, 10):
        if span / (factor * power) <= count:
            return factor * power
    return 10 * power


def bin_edges(values, limits=(), symmetric=False, bins=24):
    """Edges of equal bins that hold every value and every limit, from zero or symmetric about it."""
    every = [float(value) for value in list(values) + list(limits)]
    if symmetric:
        top = max([abs(value) for value in every] + [0.0]) * 1.1 or 1.0
        low = -top
    else:
        top = max(every + [0.0]) * 1.1 or 1.0
        low = min(every + [0.0]) * 1.1
    step = nice_step(top - low, bins)
    start = math.floor(low / step + 1e-9) * step
    count = math.ceil((top - start) / step - 1e-9)
    return start + step * np.arange(count + 1)


def tick_label(value, step):
    exponent = math.floor(math.log10(step) + 1e-9)
    decimals = max(0, -exponent + (1 if round(step / 10 ** exponent, 6) == 2.5 else 0))
    text = f"{value:.{decimals}f}"
    return "0" if float(text) == 0 else text


def draw_panel(pixels, left, top, panel):
    """One histogram into the pixels from left, top, PANEL_WIDTH by PANEL_HEIGHT."""
    values = np.asarray(panel.values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise PictureError(f"{panel.title}: a value is not a number")
    edges = bin_edges(values, panel.limits, panel.symmetric, panel.bins)
    counts, _ = np.histogram(values, edges)
    height = max(int(counts.max()) if counts.size else 0, 1)

    # Plot area
    x0, x1 = left + MARGINS["left"], left + PANEL_WIDTH - MARGINS["right"]
    y0, y1 = top + MARGINS["top"], top + PANEL_HEIGHT - MARGINS["bottom"]

    def x_of(value):
        return int(round(x0 + (value - edges[0]) / (edges[-1] - edges[0]) * (x1 - x0)))

    def y_of(count):
        return int(round(y1 - count / height * (y1 - y0)))

    # Titles
    right = left + PANEL_WIDTH - 4
    draw_text(pixels, left + 10, top + 10, panel.title, right=right)
    if panel.note:
        draw_text(pixels, left + 10, top + 10 + LINE_HEIGHT * SCALE + 4, panel.note, colour=(90, 90, 90), right=right)
    draw_text(pixels, (x0 + x1 - text_width(panel.axis)) // 2, y1 + 10 + LINE_HEIGHT * SCALE + 6, panel.axis)

    # Count axis with its grid
    step = max(1, int(nice_step(height, 5)))
    for count in range(0, height + 1, step):
        y = y_of(count)
        pixels[y, x0:x1] = GREY
        label = str(count)
        draw_text(pixels, x0 - 8 - text_width(label), y - 7, label)

    # Bars
    for index, count in enumerate(counts):
        if count:
            pixels[y_of(count):y1, x_of(edges[index]) + 1:x_of(edges[index + 1])] = BARS

    # Value axis
    pixels[y1, x0:x1 + 1] = BLACK
    pixels[y0:y1 + 1, x0] = BLACK
    step = nice_step(edges[-1] - edges[0], TARGET_TICKS)
    first = math.ceil(edges[0] / step - 1e-9)
    last = math.floor(edges[-1] / step + 1e-9)
    for index in range(first, last + 1):
        value = index * step
        x = x_of(value)
        pixels[y1:y1 + 6, x] = BLACK
        label = tick_label(value, step)
        draw_text(pixels, x - text_width(label) // 2, y1 + 10, label)

    # Limits, dashed
    for limit in panel.limits:
        x = x_of(limit)
        for y in range(y0, y1, 8):
            pixels[y:min(y + 5, y1), x - 1:x + 1] = LIMIT
    return edges, counts


def write_png(path, pixels):
    """An 8-bit RGB PNG of the pixels, rows unfiltered."""
    height, width, _ = pixels.shape
    raw = b"".join(b"\x00" + pixels[row].tobytes() for row in range(height))

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)

    header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw, 9)) +
                     chunk(b"IEND", b""))


def picture(path, panels):
    """Panels side by side in one PNG; returns each panel's edges and counts."""
    pixels = np.full((PANEL_HEIGHT, PANEL_WIDTH * len(panels), 3), WHITE, dtype=np.uint8)
    drawn = [draw_panel(pixels, index * PANEL_WIDTH, 0, panel) for index, panel in enumerate(panels)]
    write_png(path, pixels)
    return drawn
