"""Draw a schematic for the datasheet from the SVG that xschem prints without a display.

ImageMagick's own SVG reader stops on xschem's output and the machine has no SVG
converter, so the few elements that xschem writes (paths of lines, polygons and arcs,
circles and text at a baseline) are drawn again with matplotlib.
"""

import io
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Circle, PathPatch
from matplotlib.path import Path as CurvePath
from PIL import Image, PngImagePlugin

SVG = "{http://www.w3.org/2000/svg}"
WIDTH_PX = 2000
DPI = 100
COLOURS = 48
FONT = "DejaVu Sans"

BACKGROUND = "l0"

# The kit's symbols print R and C through Tcl expressions that xschem evaluates only on
# screen. Printed without a display they are formulas, so they are left out.
UNEVALUATED = re.compile(r"expr_eng\(|[{}]")


class SchematicError(ValueError):
    pass


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise SchematicError(f"not a number: {text!r}") from None


def layer_styles(root):
    styles = {}
    sheet = root.find(f"{SVG}style")
    if sheet is None or not sheet.text:
        raise SchematicError("no style sheet, so no layer colours")
    for name, body in re.findall(r"\.(l\d+)\s*\{([^}]*)\}", sheet.text):
        style = {"fill": None, "stroke": None, "fill_opacity": 1.0, "width": 1.0}
        for item in body.split(";"):
            if ":" not in item:
                continue
            key, value = (part.strip() for part in item.split(":", 1))
            if key == "fill":
                style["fill"] = value
            elif key == "stroke":
                style["stroke"] = value
            elif key == "fill-opacity":
                style["fill_opacity"] = number(value)
            elif key == "stroke-width":
                style["width"] = number(value)
        styles[name] = style
    if not styles:
        raise SchematicError("the style sheet holds no layer")
    return styles


def arc_points(start, radius, large, sweep, end, steps=24):
    """Points along an SVG circular arc, from its end points and flags."""
    (x1, y1), (x2, y2) = start, end
    chord = math.hypot(x2 - x1, y2 - y1)
    if chord == 0 or radius == 0:
        return [end]
    radius = max(radius, chord / 2)
    middle = ((x1 + x2) / 2, (y1 + y2) / 2)
    offset = math.sqrt(max(radius * radius - chord * chord / 4, 0.0))
    normal = (-(y2 - y1) / chord, (x2 - x1) / chord)
    sign = 1 if large != sweep else -1
    centre = (middle[0] + sign * offset * normal[0], middle[1] + sign * offset * normal[1])
    first = math.atan2(y1 - centre[1], x1 - centre[0])
    last = math.atan2(y2 - centre[1], x2 - centre[0])
    span = last - first
    if sweep and span < 0:
        span += 2 * math.pi
    if not sweep and span > 0:
        span -= 2 * math.pi
    return [(centre[0] + radius * math.cos(first + span * k / steps),
             centre[1] + radius * math.sin(first + span * k / steps)) for k in range(1, steps + 1)]


def path_points(data):
    """Vertices of an xschem path (M, L, A and z only) and whether it is closed."""
    tokens = re.findall(r"[MLAz]|-?[\d.]+(?:e-?\d+)?", data)
    if "".join(re.findall(r"[^\s,]", data)) != "".join(tokens):
        raise SchematicError(f"path holds more than M, L, A and z: {data!r}")
    points, closed, position = [], False, 0

    def take(count):
        nonlocal position
        values = tokens[position:position + count]
        if len(values) < count or any(value in "MLAz" for value in values):
            raise SchematicError(f"path ends inside a command: {data!r}")
        position += count
        return [number(value) for value in values]

    while position < len(tokens):
        command = tokens[position]
        position += 1
        if command in "ML":
            points.append(tuple(take(2)))
        elif command == "A":
            if not points:
                raise SchematicError(f"arc with no start: {data!r}")
            radius, _, _, large, sweep, x, y = take(7)
            points += arc_points(points[-1], radius, int(large), int(sweep), (x, y))
        elif command == "z":
            closed = True
        else:
            raise SchematicError(f"path command {command!r} in {data!r}")
    if not points:
        raise SchematicError(f"empty path: {data!r}")
    return points, closed


def outline(tag, element):
    """Vertices of a path or rectangle and whether it is closed."""
    if tag == "path":
        return path_points(element.get("d"))
    if tag == "rect":
        x, y = number(element.get("x")), number(element.get("y"))
        right, bottom = x + number(element.get("width")), y + number(element.get("height"))
        return [(x, y), (right, y), (right, bottom), (x, bottom)], True
    raise SchematicError(f"element {tag} not drawn")


def text_place(transform):
    match = re.fullmatch(r"\s*translate\(\s*(\S+?),\s*(\S+?)\)\s*(?:rotate\((\S+?)\))?\s*", transform or "")
    if not match:
        raise SchematicError(f"text transform not understood: {transform!r}")
    x, y = number(match[1]), number(match[2])
    angle = number(match[3]) if match[3] else 0.0
    return x, y, angle


def draw(svg_path, png_path, source, width_px=WIDTH_PX):
    try:
        root = ElementTree.parse(svg_path).getroot()
    except ElementTree.ParseError as error:
        raise SchematicError(f"{svg_path}: {error}") from None
    if root.tag != f"{SVG}svg":
        raise SchematicError(f"{svg_path} is no SVG")
    width, height = number(root.get("width")), number(root.get("height"))
    styles = layer_styles(root)

    # drawing extent, so the margin that xschem leaves round the sheet is cut off
    shapes, texts = [], []
    for element in root:
        tag = element.tag.replace(SVG, "")
        layer = element.get("class")
        if tag == "style":
            continue
        if tag == "text":
            if "MISSING SYMBOL" in (element.text or ""):
                raise SchematicError(f"{svg_path}: xschem found no symbol for an instance")
            if not UNEVALUATED.search(element.text or ""):
                texts.append(element)
            continue
        if layer not in styles:
            raise SchematicError(f"{tag} on unknown layer {layer!r}")
        if layer != BACKGROUND:
            shapes.append((tag, element))
    if not shapes:
        raise SchematicError(f"{svg_path} holds no drawing")

    bounds = []
    for tag, element in shapes:
        if tag == "circle":
            cx, cy, r = (number(element.get(key)) for key in ("cx", "cy", "r"))
            bounds += [(cx - r, cy - r), (cx + r, cy + r)]
        else:
            bounds += outline(tag, element)[0]
    # text runs about 0.6 of its size a character from its start
    for element in texts:
        x, y, angle = text_place(element.get("transform"))
        size = number(element.get("font-size"))
        length = 0.6 * size * len(element.text or "")
        if angle:
            bounds += [(x - size, y), (x, y - length)]
        else:
            bounds += [(x, y - size), (x + length, y)]
    margin = 0.02 * max(width, height)
    left = max(min(x for x, _ in bounds) - margin, 0)
    right = min(max(x for x, _ in bounds) + margin, width)
    top = max(min(y for _, y in bounds) - margin, 0)
    bottom = min(max(y for _, y in bounds) + margin, height)

    scale = width_px / (right - left)
    figure = plt.figure(figsize=(width_px / DPI, (bottom - top) * scale / DPI), dpi=DPI)
    axes = figure.add_axes((0, 0, 1, 1))
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top)
    axes.set_axis_off()
    figure.patch.set_facecolor(styles.get(BACKGROUND, {}).get("fill") or "#ffffff")
    line_scale = scale * 72 / DPI

    for tag, element in shapes:
        style = styles[element.get("class")]
        inline = (element.get("style") or "").replace(" ", "")
        filled = "fill:none" not in inline
        bus = re.search(r"stroke-width:([\d.]+)", inline)
        linewidth = max((number(bus[1]) if bus else style["width"]) * line_scale, 0.6)
        if tag == "circle":
            cx, cy, r = (number(element.get(key)) for key in ("cx", "cy", "r"))
            axes.add_patch(Circle((cx, cy), r, facecolor=style["fill"] if filled else "none",
                                  edgecolor=style["stroke"], linewidth=linewidth))
            continue
        points, closed = outline(tag, element)
        if len(points) == 1:
            continue
        if filled and len(points) > 2:
            area = CurvePath(points, [CurvePath.MOVETO] + [CurvePath.LINETO] * (len(points) - 1))
            axes.add_patch(PathPatch(area, facecolor=style["fill"], alpha=style["fill_opacity"],
                                     edgecolor="none"))
        vertices = points + [points[0]] if closed else points
        axes.plot([x for x, _ in vertices], [y for _, y in vertices], color=style["stroke"],
                  linewidth=linewidth, solid_capstyle="round")

    for element in texts:
        x, y, angle = text_place(element.get("transform"))
        size = number(element.get("font-size")) * line_scale
        axes.text(x, y, element.text or "", color=element.get("fill", "#000000"), fontsize=size,
                  family=FONT, rotation=(-angle) % 360, rotation_mode="anchor",
                  ha="left", va="baseline")

    # a palette of a few dozen colours keeps the figure small without visible loss
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, facecolor=figure.get_facecolor())
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=COLOURS)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", f"generated by doc/plot_schematic.py from {source}")
    image.save(png_path, optimize=True, pnginfo=info)
    return Path(png_path).stat().st_size


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: python3 -m doc.plot_schematic SVG PNG SCHEMATIC")
    svg_path, png_path, source = arguments
    try:
        size = draw(svg_path, png_path, source)
    except (SchematicError, OSError) as error:
        sys.exit(f"error: {error}")
    print(f"{png_path}: {size // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1:])
