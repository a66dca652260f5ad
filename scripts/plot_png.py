import struct
import zlib

import numpy as np

# 5 x 7 GLYPHS
# Each row is five bits, the most significant on the left.
GLYPHS = {
    "0": (0x0E, 0x11, 0x13, 0x15, 0x19, 0x11, 0x0E), "1": (0x04, 0x0C, 0x04, 0x04, 0x04, 0x04, 0x0E),
    "2": (0x0E, 0x11, 0x01, 0x02, 0x04, 0x08, 0x1F), "3": (0x1F, 0x02, 0x04, 0x02, 0x01, 0x11, 0x0E),
    "4": (0x02, 0x06, 0x0A, 0x12, 0x1F, 0x02, 0x02), "5": (0x1F, 0x10, 0x1E, 0x01, 0x01, 0x11, 0x0E),
    "6": (0x06, 0x08, 0x10, 0x1E, 0x11, 0x11, 0x0E), "7": (0x1F, 0x01, 0x02, 0x04, 0x08, 0x08, 0x08),
    "8": (0x0E, 0x11, 0x11, 0x0E, 0x11, 0x11, 0x0E), "9": (0x0E, 0x11, 0x11, 0x0F, 0x01, 0x02, 0x0C),
    ".": (0, 0, 0, 0, 0, 0x0C, 0x0C), "-": (0, 0, 0, 0x1F, 0, 0, 0), ",": (0, 0, 0, 0, 0x0C, 0x04, 0x08),
    "(": (0x02, 0x04, 0x08, 0x08, 0x08, 0x04, 0x02), ")": (0x08, 0x04, 0x02, 0x02, 0x02, 0x04, 0x08),
    "/": (0, 0x01, 0x02, 0x04, 0x08, 0x10, 0), "%": (0x18, 0x19, 0x02, 0x04, 0x08, 0x13, 0x03),
    "=": (0, 0, 0x1F, 0, 0x1F, 0, 0), ":": (0, 0x0C, 0x0C, 0, 0x0C, 0x0C, 0), " ": (0,) * 7,
    "A": (0x0E, 0x11, 0x11, 0x11, 0x1F, 0x11, 0x11), "B": (0x1E, 0x11, 0x11, 0x1E, 0x11, 0x11, 0x1E),
    "C": (0x0E, 0x11, 0x10, 0x10, 0x10, 0x11, 0x0E), "D": (0x1C, 0x12, 0x11, 0x11, 0x11, 0x12, 0x1C),
    "E": (0x1F, 0x10, 0x10, 0x1E, 0x10, 0x10, 0x1F), "F": (0x1F, 0x10, 0x10, 0x1E, 0x10, 0x10, 0x10),
    "G": (0x0E, 0x11, 0x10, 0x17, 0x11, 0x11, 0x0F), "H": (0x11, 0x11, 0x11, 0x1F, 0x11, 0x11, 0x11),
    "I": (0x0E, 0x04, 0x04, 0x04, 0x04, 0x04, 0x0E), "J": (0x07, 0x02, 0x02, 0x02, 0x02, 0x12, 0x0C),
    "K": (0x11, 0x12, 0x14, 0x18, 0x14, 0x12, 0x11), "L": (0x10, 0x10, 0x10, 0x10, 0x10, 0x10, 0x1F),
    "M": (0x11, 0x1B, 0x15, 0x15, 0x11, 0x11, 0x11), "N": (0x11, 0x11, 0x19, 0x15, 0x13, 0x11, 0x11),
    "O": (0x0E, 0x11, 0x11, 0x11, 0x11, 0x11, 0x0E), "P": (0x1E, 0x11, 0x11, 0x1E, 0x10, 0x10, 0x10),
    "Q": (0x0E, 0x11, 0x11, 0x11, 0x15, 0x12, 0x0D), "R": (0x1E, 0x11, 0x11, 0x1E, 0x14, 0x12, 0x11),
    "S": (0x0F, 0x10, 0x10, 0x0E, 0x01, 0x01, 0x1E), "T": (0x1F, 0x04, 0x04, 0x04, 0x04, 0x04, 0x04),
    "U": (0x11, 0x11, 0x11, 0x11, 0x11, 0x11, 0x0E), "V": (0x11, 0x11, 0x11, 0x11, 0x0A, 0x0A, 0x04),
    "W": (0x11, 0x11, 0x11, 0x15, 0x15, 0x15, 0x0A), "X": (0x11, 0x11, 0x0A, 0x04, 0x0A, 0x11, 0x11),
    "Y": (0x11, 0x11, 0x11, 0x0A, 0x04, 0x04, 0x04), "Z": (0x1F, 0x01, 0x02, 0x04, 0x08, 0x10, 0x1F),
}

COLOURS = [(31, 119, 180), (214, 39, 40), (44, 160, 44), (148, 103, 189), (255, 127, 14), (23, 190, 207)]
BLACK = (0, 0, 0)
GREY = (200, 200, 200)


class Canvas:
    def __init__(self, width, height):
        self.pixels = np.full((height, width, 3), 255, dtype=np.uint8)

    def dot(self, x, y, colour, size=1):
        height, width, _ = self.pixels.shape
        x, y = int(round(x)), int(round(y))
        low = -(size // 2)
        self.pixels[max(y + low, 0):max(min(y + low + size, height), 0),
                    max(x + low, 0):max(min(x + low + size, width), 0)] = colour

    def line(self, x0, y0, x1, y1, colour, size=1):
        steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
        for t in np.linspace(0, 1, steps + 1):
            self.dot(x0 + t * (x1 - x0), y0 + t * (y1 - y0), colour, size)

    def text(self, x, y, words, colour=BLACK, scale=2, vertical=False):
        """Upper-case text with its top left corner at (x, y); vertical text reads upwards."""
        for k, char in enumerate(words.upper()):
            rows = GLYPHS.get(char)
            if rows is None:
                raise ValueError(f"no glyph for {char!r}")
            for r, bits in enumerate(rows):
                for c in range(5):
                    if bits >> (4 - c) & 1:
                        for dy in range(scale):
                            for dx in range(scale):
                                if vertical:
                                    self.dot(x + r * scale + dy, y - (k * 6 + c) * scale - dx, colour)
                                else:
                                    self.dot(x + (k * 6 + c) * scale + dx, y + r * scale + dy, colour)

    def save(self, path):
        height, width, _ = self.pixels.shape
        raw = b"".join(b"\x00" + self.pixels[y].tobytes() for y in range(height))

        def chunk(kind, data):
            return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)

        with open(path, "wb") as handle:
            handle.write(b"\x89PNG\r\n\x1a\n")
            handle.write(chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)))
            handle.write(chunk(b"IDAT", zlib.compress(raw, 9)))
            handle.write(chunk(b"IEND", b""))


def label(value):
    return f"{value:g}"


class Panel:
    """Axes in a box of the canvas, with ticks, labels and a grid."""

    def __init__(self, canvas, box, xrange, yrange, xticks, yticks, xlabel, ylabel, title=""):
        self.canvas = canvas
        self.left, self.top, self.width, self.height = box
        self.xrange, self.yrange = xrange, yrange
        right, bottom = self.left + self.width, self.top + self.height
        for tick in xticks:
            x = self.x(tick)
            canvas.line(x, self.top, x, bottom, GREY)
            canvas.text(x - len(label(tick)) * 6 + 1, bottom + 6, label(tick))
        for tick in yticks:
            y = self.y(tick)
            canvas.line(self.left, y, right, y, GREY)
            canvas.text(self.left - len(label(tick)) * 12 - 6, y - 7, label(tick))
        for x0, y0, x1, y1 in ((self.left, self.top, right, self.top), (self.left, bottom, right, bottom),
                               (self.left, self.top, self.left, bottom), (right, self.top, right, bottom)):
            canvas.line(x0, y0, x1, y1, BLACK)
        canvas.text(self.left + self.width // 2 - len(xlabel) * 6, bottom + 26, xlabel)
        widest = max((len(label(tick)) for tick in yticks), default=0)
        canvas.text(self.left - widest * 12 - 30, self.top + self.height // 2 + len(ylabel) * 6, ylabel,
                    vertical=True)
        if title:
            canvas.text(self.left, self.top - 22, title)

    def x(self, value):
        low, high = self.xrange
        return self.left + (value - low) / (high - low) * self.width

    def y(self, value):
        low, high = self.yrange
        return self.top + self.height - (value - low) / (high - low) * self.height

    def inside(self, x, y):
        return self.xrange[0] <= x <= self.xrange[1] and self.yrange[0] <= y <= self.yrange[1]

    def curve(self, xs, ys, colour, size=2, dashed=False):
        points = [(x, y) for x, y in zip(xs, ys) if np.isfinite(y) and self.inside(x, y)]
        for k, ((x0, y0), (x1, y1)) in enumerate(zip(points, points[1:])):
            if not dashed or k % 2 == 0:
                self.canvas.line(self.x(x0), self.y(y0), self.x(x1), self.y(y1), colour, size)

    def points(self, xs, ys, colour, size=6):
        for x, y in zip(xs, ys):
            if np.isfinite(y) and self.inside(x, y):
                self.canvas.dot(self.x(x), self.y(y), colour, size)

    def legend(self, entries):
        for k, (words, colour) in enumerate(entries):
            y = self.top + 10 + k * 20
            self.canvas.line(self.left + 10, y + 7, self.left + 34, y + 7, colour, 3)
            self.canvas.text(self.left + 42, y, words)
