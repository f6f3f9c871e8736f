"""Size and pins of a macro's LEF abstract, with the edge each pin reaches."""

import dataclasses
import re

SIDES = ("left", "right", "bottom", "top")
NEAR = 0.0005  # um; the same place on the LEF's 1 nm grid


class LefError(Exception):
    pass


@dataclasses.dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    layers: list = dataclasses.field(default_factory=list)
    rects: list = dataclasses.field(default_factory=list)  # (layer, left, bottom, right, top), macro's frame


@dataclasses.dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: list
    symmetry: tuple = ()
    obstructions: list = dataclasses.field(default_factory=list)  # (layer, left, bottom, right, top)


def rectangles(body, shift, where):
    """(layer, left, bottom, right, top) of every RECT, moved into the macro's frame."""
    found, layer = [], None
    for statement in body.split(";"):
        words = statement.split()
        if "LAYER" in words:
            layer = words[words.index("LAYER") + 1]
        elif words and words[0] == "RECT":
            try:
                left, bottom, right, top = (float(word) for word in words[1:5])
            except ValueError:
                raise LefError(f"{where} has an unreadable RECT")
            found.append((layer, left + shift[0], bottom + shift[1], right + shift[0], top + shift[1]))
    return found


def read(path, name="fixgain"):
    try:
        text = open(path).read()
    except OSError as error:
        raise LefError(f"cannot read {path}: {error.strerror}")
    text = re.sub(r"#.*", "", text)
    body = re.search(rf"(?s)\bMACRO\s+{re.escape(name)}\b(.*?)\bEND\s+{re.escape(name)}\b", text)
    if not body:
        raise LefError(f"{path} has no MACRO {name}")
    body = body.group(1)
    size = re.search(r"\bSIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body)
    if not size:
        raise LefError(f"MACRO {name} in {path} has no SIZE")
    origin = re.search(r"\bORIGIN\s+(\S+)\s+(\S+)\s*;", body)
    try:
        width, height = float(size.group(1)), float(size.group(2))
        shift = (float(origin.group(1)), float(origin.group(2))) if origin else (0.0, 0.0)
    except ValueError:
        raise LefError(f"MACRO {name} in {path} has an unreadable SIZE or ORIGIN")
    pins = []
    for pin_name, pin_body in re.findall(r"(?s)\bPIN\s+(\S+)(.*?)\bEND\s+\1\b", body):
        pin = Pin(pin_name)
        for key in ("DIRECTION", "USE"):
            found = re.search(rf"\b{key}\s+(\S+)\s*;", pin_body)
            setattr(pin, key.lower(), found.group(1) if found else "")
        pin.rects = rectangles(pin_body, shift, f"PIN {pin_name} in {path}")
        if not pin.rects:
            raise LefError(f"PIN {pin_name} in {path} has no RECT")
        pin.layers = list(dict.fromkeys(rect[0] for rect in pin.rects))
        pins.append(pin)
    if not pins:
        raise LefError(f"MACRO {name} in {path} has no PIN")
    symmetry = re.search(r"\bSYMMETRY\s+([^;]*);", body)
    obstructions = []
    for block in re.findall(r"(?s)\bOBS\b(.*?)\bEND\b", body):
        obstructions += rectangles(block, shift, f"the OBS of {name} in {path}")
    return Macro(name, width, height, pins, tuple(symmetry.group(1).split()) if symmetry else (), obstructions)


def gaps(macro, rect):
    """Distance of a rectangle to each side of the macro."""
    _, left, bottom, right, top = rect
    return {"left": left, "right": macro.width - right, "bottom": bottom, "top": macro.height - top}


def reach(macro, pin):
    """The sides nearest the pin, how far in it stops (0 on the edge), and its span along each such side."""
    nearest = min(min(gaps(macro, rect).values()) for rect in pin.rects)
    sides = []
    for side in SIDES:
        rects = [rect for rect in pin.rects if abs(gaps(macro, rect)[side] - nearest) < NEAR]
        if rects:
            axis = (2, 4) if side in ("left", "right") else (1, 3)
            sides.append((side, min(rect[axis[0]] for rect in rects), max(rect[axis[1]] for rect in rects)))
    return sides, max(nearest, 0.0)


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def edge_text(macro, pin):
    """'left', 'left and right', or 'bottom, 1.6 um inside'."""
    sides, inset = reach(macro, pin)
    names = [side for side, _, _ in sides]
    text = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return text if inset < NEAR else f"{text}, {number(inset)} um inside"


def span_text(macro, pin):
    """Where the pin lies along its edge: 'y 50.415 to 53.415'."""
    sides, _ = reach(macro, pin)
    spans = []
    for side, low, high in sides:
        text = f"{'y' if side in ('left', 'right') else 'x'} {number(low)} to {number(high)}"
        if text not in spans:
            spans.append(text)
    return ", ".join(spans)


def clear(macro, pin, side):
    """No other shape on the pin's layer lies between the pin and this side."""
    sides, _ = reach(macro, pin)
    _, low, high = next(entry for entry in sides if entry[0] == side)
    gap = min(gaps(macro, rect)[side] for rect in pin.rects)
    band = {
        "left": (0.0, low, gap, high),
        "right": (macro.width - gap, low, macro.width, high),
        "bottom": (low, 0.0, high, gap),
        "top": (low, macro.height - gap, high, macro.height),
    }[side]
    others = macro.obstructions + [rect for other in macro.pins if other is not pin for rect in other.rects]
    return not any(layer in pin.layers and left < band[2] and right > band[0] and bottom < band[3] and top > band[1]
                   for layer, left, bottom, right, top in others)
