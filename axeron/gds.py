"""Independent reading of a GDS file with KLayout (batch mode): the cell's bounding box.

Used to cross-check the area that Magic reports for a layout: the two tools read the
geometry apart (Magic its database, KLayout the streamed GDS with every mask layer)."""
import shutil
import subprocess
from pathlib import Path

SCRIPT = """import pya
ly = pya.Layout()
ly.read(gds)
c = ly.cell(cell)
if c is None:
    raise RuntimeError("no cell " + cell)
b = c.dbbox()
open(out, "w").write("bbox %.4f %.4f %.4f %.4f\\n" % (b.left, b.bottom, b.right, b.top))
"""


class GdsError(RuntimeError):
    pass


def bbox_um(gds: Path, cell: str, folder: Path):
    """(x0, y0, x1, y1) in um of `cell` in `gds`, read by KLayout in `folder`."""
    exe = shutil.which("klayout")
    if not exe:
        raise GdsError("klayout is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bbox.py").write_text(SCRIPT)
    out = folder / "klayout_bbox.txt"
    if out.exists():
        out.unlink()
    log = folder / "klayout_bbox.log"
    with open(log, "w") as f:
        subprocess.run([exe, "-b", "-r", "bbox.py", "-rd", f"gds={Path(gds).resolve()}", "-rd", f"cell={cell}",
                        "-rd", f"out={out.name}"], cwd=folder, stdout=f, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, check=False)
    if not out.is_file():
        raise GdsError(f"klayout wrote no {out}; log: {log.read_text(errors='replace')[-800:]}")
    tok = out.read_text().split()
    return tuple(float(t) for t in tok[1:5])


def area_um2(box) -> float:
    x0, y0, x1, y1 = box
    return (x1 - x0) * (y1 - y0)


AREA_TOL = 0.05  # Magic's box leaves out generated mask layers (wells, implants) that GDS has


def area_agrees(magic_area: float, klayout_area: float, tol: float = AREA_TOL) -> bool:
    return abs(magic_area - klayout_area) <= tol * klayout_area
