import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["chop_in", "pair", "fold", "stage2", "clkdrv", "ampgen", "bias", "lshift"]
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
WIDTH = 1600   # pixels across: the largest leaf (clkdrv) stays readable, each PNG well under 300 kB


def draw(block, out_dir):
    work = ROOT / "build" / "sch_png"
    work.mkdir(parents=True, exist_ok=True)
    svg, png = work / f"{block}.svg", out_dir / f"sch_{block}.png"
    svg.unlink(missing_ok=True)
    subprocess.run(["xschem", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", "set dark_colorscheme 0",
                    "--svg", "--plotfile", str(svg), str(ROOT / "blocks" / block / f"{block}.sch")],
                   check=True, capture_output=True)
    if not svg.exists() or svg.stat().st_size == 0:
        raise SystemExit(f"{block}: xschem wrote no SVG")
    # xschem's SVG text has no font; ImageMagick's reader refuses the larger leaves, so rsvg renders
    svg.write_text(svg.read_text().replace("<text ", '<text font-family="DejaVu Sans" '))
    full = work / f"{block}.png"
    subprocess.run(["rsvg-convert", "-w", str(WIDTH), "-b", "white", "-o", str(full), str(svg)], check=True)
    subprocess.run(["convert", str(full), "-colors", "32", "-depth", "8", f"PNG8:{png}"], check=True)
    print(f"{png}: {png.stat().st_size // 1024} kB")


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: sch_png.py OUT_DIR [BLOCK ...]")
    out_dir = Path(sys.argv[1])
    out_dir.mkdir(parents=True, exist_ok=True)
    for b in sys.argv[2:] or BLOCKS:
        draw(b, out_dir)


if __name__ == "__main__":
    main()
