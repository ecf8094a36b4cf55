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
    return text.replace("<text ", '<text font-family="DejaVu Sans" ')


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: schematic_svg.py IN.svg OUT.svg")
    with open(sys.argv[1]) as source:
        styled = inline_styles(source.read())
    with open(sys.argv[2], "w") as target:
        target.write(styled)
