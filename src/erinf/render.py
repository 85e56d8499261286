"""A committed schematic drawn to SVG by xschem and to PNG by rsvg-convert, for the notes.

xschem's own --svg export frames the sheet without its larger texts, so the frame is taken from the schematic's
records and handed to 'xschem print svg'. The PNG carries the command that wrote it and the SHA-256 of the
schematic it shows in text chunks, so a test can tell a picture that no longer shows its schematic.
"""

import hashlib
import re
import shutil
import struct
import subprocess
import zlib
from pathlib import Path

from . import kit
from .errors import ErinfError
from .schematic import environment

TIMEOUT_S = 120
MARGIN = 60
# a pin's name reaches about this far beyond its symbol
PIN_TEXT = 60
# xschem draws text of size 1 about 52 units high, and a character about 0.6 of that wide
TEXT_HEIGHT = 52
TEXT_WIDTH = 0.6
PNG_WIDTH = 2400
RECORD = re.compile(r"^([CNT]) \{([^}]*)\} ?(.*)$")
NUMBER = r"(-?[\d.]+(?:e-?\d+)?)"


def frame(path):
    """Least and greatest x and y of a schematic's instances, wires and texts, with a margin."""
    xs, ys = [], []
    for row in Path(path).read_text().splitlines():
        if row.startswith("N "):
            x1, y1, x2, y2 = (float(word) for word in row.split()[1:5])
            xs += [x1, x2]
            ys += [y1, y2]
        elif row.startswith("C "):
            match = re.match(rf"C \{{[^}}]*\}} {NUMBER} {NUMBER} ", row)
            if match:
                xs += [float(match[1]) - PIN_TEXT, float(match[1]) + PIN_TEXT]
                ys.append(float(match[2]))
        elif row.startswith("T "):
            match = re.match(rf"T \{{([^}}]*)\}} {NUMBER} {NUMBER} \d (\d) {NUMBER} {NUMBER} \{{([^}}]*)\}}", row)
            if match:
                x, y, size = float(match[2]), float(match[3]), float(match[6])
                width = TEXT_WIDTH * TEXT_HEIGHT * size * len(match[1])
                if "hcenter=true" in match[7]:
                    xs += [x - width / 2, x + width / 2]
                elif match[4] == "1":
                    xs += [x - width, x]
                else:
                    xs += [x, x + width]
                ys += [y, y + TEXT_HEIGHT * size]
    if not xs:
        raise ErinfError(f"{path} holds no instance, wire or text to frame")
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def svg(schematic, out):
    """The schematic drawn by xschem into the SVG file out, on a light background."""
    schematic, out = Path(schematic).resolve(), Path(out).resolve()
    if not schematic.is_file():
        raise ErinfError(f"schematic {schematic} does not exist")
    if shutil.which("xschem") is None:
        raise ErinfError("xschem is not on PATH")
    rcfile = kit.kit_dir() / "libs.tech" / "xschem" / "xschemrc"
    x1, y1, x2, y2 = frame(schematic)
    width, height = round(x2 - x1), round(y2 - y1)
    out.unlink(missing_ok=True)
    command = ["xschem", "-q", "-x", "--no_readline", "--rcfile", str(rcfile),
               "--tcl", "set dark_colorscheme 0; set undo_type memory",
               "--command", f"xschem print svg {out} {width} {height} {x1:g} {y1:g} {x2:g} {y2:g}; exit",
               str(schematic)]
    try:
        done = subprocess.run(command, env=environment(schematic.parent), capture_output=True, text=True,
                              timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ErinfError(f"xschem took over {TIMEOUT_S} s to draw {schematic}") from None
    if done.returncode != 0 or not out.is_file():
        raise ErinfError(f"xschem drew no SVG of {schematic} (exit {done.returncode}): "
                         f"{(done.stderr or done.stdout).strip()[-300:]}")
    return out


def png(schematic, out, command):
    """The schematic as a PNG at out, its text chunks naming command and the schematic's SHA-256."""
    schematic, out = Path(schematic), Path(out)
    if shutil.which("rsvg-convert") is None:
        raise ErinfError("rsvg-convert is not on PATH (Debian's librsvg2-bin)")
    out.parent.mkdir(parents=True, exist_ok=True)
    drawn = svg(schematic, out.with_suffix(".svg.part"))
    raw = out.with_suffix(".png.part")
    try:
        done = subprocess.run(["rsvg-convert", "-b", "white", "-w", str(PNG_WIDTH), str(drawn), "-o", str(raw)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
        if done.returncode != 0 or not raw.is_file():
            raise ErinfError(f"rsvg-convert failed on {drawn}: {done.stderr.strip()[-300:]}")
        digest = hashlib.sha256(schematic.read_bytes()).hexdigest()
        raw.write_bytes(with_text(raw.read_bytes(), {"Software": f"written by {command}",
                                                     "Source": f"{schematic.name} sha256 {digest}"}))
        raw.replace(out)
    finally:
        drawn.unlink(missing_ok=True)
        raw.unlink(missing_ok=True)
    return out


def _chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body) & 0xFFFFFFFF)


def chunks(data):
    """The chunks of a PNG as (kind, body), checked for their signature, lengths and CRCs."""
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise ErinfError("not a PNG file")
    found, at = [], 8
    while at < len(data):
        if at + 8 > len(data):
            raise ErinfError("a PNG chunk is cut short")
        size, kind = struct.unpack(">I4s", data[at:at + 8])
        body = data[at + 8:at + 8 + size]
        if len(body) != size or at + 12 + size > len(data):
            raise ErinfError("a PNG chunk is cut short")
        crc = struct.unpack(">I", data[at + 8 + size:at + 12 + size])[0]
        if crc != zlib.crc32(kind + body) & 0xFFFFFFFF:
            raise ErinfError(f"PNG chunk {kind!r} fails its CRC")
        found.append((kind, body))
        at += 12 + size
    if not found or found[0][0] != b"IHDR" or found[-1][0] != b"IEND":
        raise ErinfError("a PNG file must start with IHDR and end with IEND")
    return found


def with_text(data, texts):
    """A PNG with tEXt chunks put in after its header."""
    parts = chunks(data)
    extra = [(b"tEXt", key.encode("latin-1") + b"\0" + value.encode("latin-1")) for key, value in texts.items()]
    return data[:8] + b"".join(_chunk(kind, body) for kind, body in parts[:1] + extra + parts[1:])


def texts(data):
    """The tEXt chunks of a PNG, by key."""
    found = {}
    for kind, body in chunks(data):
        if kind == b"tEXt":
            key, _, value = body.partition(b"\0")
            found[key.decode("latin-1")] = value.decode("latin-1")
    return found


# a text's box from its font size: ascent and descent of the font, and the width of an average character
ASCENT = 0.9
DESCENT = 0.2
SVG_TEXT = re.compile(r"<text\b[^>]*>")


def text_boxes(svg_text):
    """Box (left, top, right, bottom) and string of every text an xschem SVG draws, at its baseline's left end.

    A text turned by 270 degrees runs upwards from its point. Any other turn, and a text whose size or place
    can't be read, is an error, so no text is left out of the comparison.
    """
    boxes = []
    for match in re.finditer(r"(<text\b[^>]*>)([^<]*)</text>", svg_text):
        head, string = match[1], match[2]
        if not string.strip():
            continue
        size = re.search(r'font-size="([\d.]+)"', head)
        place = re.search(rf'transform="\s*translate\({NUMBER},\s*{NUMBER}\)\s*(?:rotate\((\d+)\))?\s*"', head)
        if not size or not place:
            raise ErinfError(f"can't read the size or place of the SVG text '{string}'")
        height, x, y, turn = float(size[1]), float(place[1]), float(place[2]), place[3]
        width = TEXT_WIDTH * height * len(string)
        if turn is None:
            box = (x, y - ASCENT * height, x + width, y + DESCENT * height)
        elif turn == "270":
            box = (x - ASCENT * height, y - width, x + DESCENT * height, y)
        else:
            raise ErinfError(f"the SVG text '{string}' is turned by {turn} degrees")
        boxes.append((box, string))
    if not boxes and SVG_TEXT.search(svg_text) is None:
        raise ErinfError("the SVG holds no text")
    return boxes


def overlaps(boxes, allowance=0.5):
    """Every pair of boxes that overlap by more than allowance in both directions."""
    found = []
    for index, (first, one) in enumerate(boxes):
        for second, other in boxes[index + 1:]:
            across = min(first[2], second[2]) - max(first[0], second[0])
            down = min(first[3], second[3]) - max(first[1], second[1])
            if across > allowance and down > allowance:
                found.append((one, other))
    return found
