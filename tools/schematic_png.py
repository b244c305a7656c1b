#!/usr/bin/env python3
"""Render the leaf schematics of design/ into doc/schematics/ (needs librsvg2-bin and pngquant)"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WIDTH_PX = 3533
# Text runs past its anchor, so the sides get the wider margin
MARGIN_X = 24.0
MARGIN_Y = 8.0
COORDINATE = re.compile(r"-?\d+(?:\.\d+)?")


def drawing_box(svg):
    """Bounding box of every path and text of an xschem SVG, leaving out its background."""
    xs, ys = [], []
    for path in re.findall(r'<path [^>]*d="([^"]+)"', svg):
        numbers = [float(n) for n in COORDINATE.findall(path)]
        xs += numbers[0::2]
        ys += numbers[1::2]
    for x, y in re.findall(r'<text [^>]*x="([-\d.]+)" y="([-\d.]+)"', svg):
        xs.append(float(x))
        ys.append(float(y))
    if not xs:
        raise RuntimeError("the SVG holds no drawing")
    return min(xs) - MARGIN_X, min(ys) - MARGIN_Y, max(xs) + MARGIN_X, max(ys) + MARGIN_Y


def render(cell, target):
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"
    home = ROOT / "build" / "xschem_home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        svg_path = Path(folder) / f"{cell}.svg"
        subprocess.run(["xschem", "-q", "-x", "--tcl", "set dark_colorscheme 0", "--svg",
                        "--plotfile", str(svg_path), "--rcfile", str(rcfile),
                        str(ROOT / "design" / f"{cell}.sch")],
                       env={**os.environ, "HOME": str(home)}, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        svg = svg_path.read_text()

        # Crop the page to the drawing
        left, top, right, bottom = drawing_box(svg)
        width, height = right - left, bottom - top
        svg = re.sub(r'<svg ([^>]*)width="[\d.]+" height="[\d.]+"',
                     rf'<svg \1width="{width:.1f}" height="{height:.1f}" '
                     rf'viewBox="{left:.1f} {top:.1f} {width:.1f} {height:.1f}"', svg, count=1)
        svg_path.write_text(svg)
        full = Path(folder) / f"{cell}.png"
        subprocess.run(["rsvg-convert", "-w", str(WIDTH_PX), "-b", "white", str(svg_path),
                        "-o", str(full)], check=True)

        # Reduce to a palette, which keeps the committed picture small
        subprocess.run(["pngquant", "--force", "--output", str(target), "64", str(full)], check=True)


def main(cells):
    for cell in cells or sorted(p.stem for p in (ROOT / "design").glob("*.sch")):
        target = ROOT / "doc" / "schematics" / f"{cell}.png"
        print(f"schematic: {cell} -> {target.relative_to(ROOT)}")
        render(cell, target)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, subprocess.CalledProcessError, RuntimeError) as error:
        sys.exit(f"schematic: {error}")
