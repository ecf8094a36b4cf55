#!/usr/bin/env python3
# Schematic picture styling

import re
import sys

# Colours for a white page: background, wires, symbols, texts and pins
COLOURS = {
    "#000000": "#ffffff",
    "#00ccee": "#1f4e9a",
    "#4f4f4f": "#808080",
    "#cccccc": "#202020",
    "#88dd00": "#207a20",
    "#bb2200": "#a02000",
    "#ffff00": "#806000",
    "#ffffff": "#000000",
}


SCALE = 2


# Inline each layer class as a style, since ImageMagick's renderer reads no style sheet
def inline_styles(text):
    styles = {}
    for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", text, re.S):
        style = " ".join(body.split())
        style = re.sub(r"#[0-9a-f]{6}", lambda colour: COLOURS.get(colour.group(0), colour.group(0)), style)
        styles[name] = re.sub(r"stroke-width: [0-9.]+", "stroke-width: 1.2", style)
    if not styles:
        raise SystemExit("no layer styles in the picture")
    text = re.sub(r"<style.*?</style>", "", text, flags=re.S)

    # Merge a shape's own style, which follows the class, into the layer's
    def replace(match):
        own = match.group(3) or ""
        return 'style="%s %s"%s' % (styles.get(match.group(1), ""), own, match.group(2))

    text = re.sub(r'class="(l\d+)"((?:\s+[a-z-]+="[^"]*")*?)(?:\s+style="([^"]*)")?(?=[\s/>])', replace, text)
    text = text.replace("<text ", '<text font-family="DejaVu Sans" ')

    # Enlarge the page, which xschem fixes at 1000 x 700 whatever the drawing's size
    size = re.search(r'<svg[^>]*?width="(\d+)" height="(\d+)"', text)
    if not size:
        raise SystemExit("no page size in the picture")
    width, height = int(size.group(1)), int(size.group(2))
    page = 'width="%d" height="%d" viewBox="0 0 %d %d"' % (SCALE * width, SCALE * height, width, height)
    return text.replace('width="%d" height="%d"' % (width, height), page, 1)


# Split the shapes into pictures of at most 150 each on the same canvas
# ImageMagick's renderer gives up on a large drawing ("nested too deeply"), so the parts are
# drawn one by one and laid over each other.
def split_shapes(text, size=150):
    start = text.index(">", text.index("<svg")) + 1
    end = text.rindex("</svg>")
    header, body = text[:start], text[start:end]
    shapes = re.findall(r"<(?:path|circle|rect|text)\b.*?(?:/>|</text>)", body, re.S)
    if not shapes:
        raise SystemExit("no shapes in the picture")
    parts = []
    for first in range(0, len(shapes), size):
        parts.append(header + "\n" + "\n".join(shapes[first:first + size]) + "\n</svg>\n")
    return parts


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: schematic_svg.py IN.svg OUT_PREFIX")
    with open(sys.argv[1]) as source:
        styled = inline_styles(source.read())
    for index, part in enumerate(split_shapes(styled)):
        with open("%s.%03d.svg" % (sys.argv[2], index), "w") as target:
            target.write(part)
