import struct
import zlib
from pathlib import Path

import numpy as np

# one colour a bit, from the termination unit up to the MSB; dummies grey
PALETTE = [
    (0, 0, 0), (230, 25, 75), (60, 180, 75), (255, 225, 25), (0, 130, 200), (245, 130, 48),
    (145, 30, 180), (70, 240, 240), (240, 50, 230), (210, 245, 60), (250, 190, 212),
    (0, 128, 128), (170, 110, 40), (128, 0, 0), (128, 128, 0),
]
DUMMY = (160, 160, 160)
BACKGROUND = (255, 255, 255)


def colour(code, bits):
    if code == bits:
        return PALETTE[0]
    return PALETTE[1 + code % (len(PALETTE) - 1)]


def render(grid, bits, rings, differential, scale=8, gap=3):
    columns, rows = grid.shape
    count_x = columns + 2 * rings
    count_y = rows + 2 * rings
    sides = [grid, grid[::-1, :]] if differential else [grid]
    width = (count_x * len(sides) + gap * (len(sides) - 1)) * scale
    height = count_y * scale
    image = np.empty((height, width, 3), dtype=np.uint8)
    image[:] = BACKGROUND
    for n, codes in enumerate(sides):
        left = n * (count_x + gap)
        for i in range(count_x):
            for j in range(count_y):
                a, b = i - rings, j - rings
                if 0 <= a < columns and 0 <= b < rows:
                    rgb = colour(int(codes[a, b]), bits)
                else:
                    rgb = DUMMY
                x = (left + i) * scale
                y = (count_y - 1 - j) * scale
                image[y + 1:y + scale - 1, x + 1:x + scale - 1] = rgb
    return image


def write_png(image, path):
    height, width, _ = image.shape
    rows = b"".join(b"\x00" + image[y].tobytes() for y in range(height))

    def chunk(kind, data):
        body = kind + data
        return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)

    header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
    png = b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(rows, 9)) + chunk(b"IEND", b"")
    Path(path).write_bytes(png)


def write(plan, grid, build_dir):
    out = Path(build_dir) / f"{plan.cell}.png"
    write_png(render(grid, plan.bits, plan.dummy_rings, plan.differential), out)
    return out
