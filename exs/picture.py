"""A PNG of a cell's layout, drawn with klayout.db alone (no GUI): one colour per layer."""
import struct
import zlib
from pathlib import Path

import klayout.db as db
import numpy as np

# (layer, datatype) -> RGB, drawn in this order with alpha; the kit's usual colours, roughly
STYLE = [((64, 20), (200, 200, 140)), ((65, 20), (60, 170, 60)), ((66, 20), (220, 50, 50)),
         ((66, 44), (40, 40, 40)), ((67, 20), (150, 120, 230)), ((67, 44), (20, 20, 120)),
         ((68, 20), (80, 160, 230)), ((67, 16), (255, 255, 255))]
ALPHA = 0.45
SCALE = 200  # pixels per um


def render(gds: Path, top: str, out: Path, scale: float = SCALE, style: list = STYLE) -> Path:
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    bb = cell.dbbox()
    w, h = int(bb.width() * scale) + 1, int(bb.height() * scale) + 1
    img = np.full((h, w, 3), 255.0)
    for (l, d), rgb in style:
        li = ly.find_layer(l, d)
        if li is None:
            continue
        mask = np.zeros((h, w), bool)
        for poly in db.Region(cell.begin_shapes_rec(li)).merged().each():
            for b in poly.decompose_trapezoids():
                r = b.bbox().to_dtype(ly.dbu)
                x0, x1 = int((r.left - bb.left) * scale), int((r.right - bb.left) * scale)
                y0, y1 = int((bb.top - r.top) * scale), int((bb.top - r.bottom) * scale)
                mask[y0:y1, x0:x1] = True
        img[mask] = img[mask] * (1 - ALPHA) + np.array(rgb) * ALPHA
    _write_png(out, img.astype(np.uint8))
    return out


def _write_png(path: Path, rgb: np.ndarray) -> None:
    h, w, _ = rgb.shape
    raw = b"".join(b"\x00" + rgb[y].tobytes() for y in range(h))
    def chunk(tag, data):
        return struct.pack(">I", len(data)) + tag + data + struct.pack(">I", zlib.crc32(tag + data) & 0xFFFFFFFF)
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", w, h, 8, 2, 0, 0, 0))
                     + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))
