"""Batch Magic: one run folder per run, results parsed from files the script writes.

Magic exits 0 after most failures (a Tcl error in a batch script only prints), so a
run passes only when every file the script promises exists afterwards: the expected
outputs are deleted before the run and required after it (artifact guard). Scripts
are written into the run folder and refer to files by relative names only.

Command (toolchain.md): magic -dnull -noconsole -rcfile <kit magicrc> script.tcl </dev/null,
cwd = the run folder, script ending in `quit -noprompt`.
"""
import re
import shutil
import subprocess
from pathlib import Path

from . import kit


class MagicError(RuntimeError):
    pass


def magic_bin() -> str:
    exe = shutil.which("magic")
    if not exe:
        raise MagicError("magic is not on PATH")
    return exe


def log_tail(log: Path, n: int = 30) -> str:
    log = Path(log)
    if not log.is_file():
        return f"(no log at {log})"
    return "\n".join(log.read_text(errors="replace").splitlines()[-n:])


def run(script_text: str, folder: Path, name: str, expect=()) -> Path:
    """Write `script_text` as <folder>/<name>.tcl and run Magic on it in `folder`.

    `expect` lists output files (relative to `folder`) the script writes: they are
    deleted first and must exist afterwards, else MagicError with the folder and the
    log tail. Returns the log path. No time limit: a Magic session ends with the
    script's `quit -noprompt` (added here when missing) and stdin is /dev/null."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = script_text.rstrip() + "\n"
    if not re.search(r"^\s*quit\s+-noprompt\s*$", text, re.M):
        text += "quit -noprompt\n"
    script = folder / f"{name}.tcl"
    script.write_text(text)
    log = folder / f"{name}.log"
    for f in [log, *[folder / e for e in expect]]:
        if f.exists():
            f.unlink()
    with open(log, "w") as out, open("/dev/null") as devnull:
        subprocess.run([magic_bin(), "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), script.name],
                       cwd=folder, stdin=devnull, stdout=out, stderr=subprocess.STDOUT, check=False)
    missing = [e for e in expect if not (folder / e).is_file()]
    if missing:
        raise MagicError(f"magic run '{name}' in {folder} did not write {missing}; log tail:\n{log_tail(log)}")
    return log


def parse_kv(path: Path) -> dict:
    """Lines 'key value...' written by a script (Tcl `puts $f "key ..."`) -> {key: [tokens]}."""
    out = {}
    for line in Path(path).read_text().splitlines():
        tok = line.split()
        if tok:
            out[tok[0]] = tok[1:]
    return out


# ---------------------------------------------------------------- Tcl snippets
def tcl_bbox_to_file(cell: str, fname: str) -> str:
    """Tcl: write the bounding box of `cell` (um) as 'bbox x0 y0 x1 y1' into fname."""
    return "\n".join([
        f"load {cell}",
        "select top cell",
        "units microns",
        f"set _f [open {fname} w]",
        'puts $_f "bbox [box values]"',
        "close $_f",
    ])


def bbox_area(kv: dict) -> float:
    x0, y0, x1, y1 = (float(v) for v in kv["bbox"][:4])
    if x1 <= x0 or y1 <= y0:
        raise MagicError(f"empty bounding box {kv['bbox']}")
    return (x1 - x0) * (y1 - y0)


FULL_DRC_STYLE = "drc(full)"


def tcl_full_drc(cell: str, flat: str, fname: str) -> str:
    """Tcl: flatten `cell` into `flat`, run the kit's full DRC deck on it and write
    'style <name>' (the style Magic reports in use after `drc style drc(full)`, read
    back with `drc list style`), 'count N' and one 'why <n> <reason>' line per distinct
    rule into fname.
    (Unflattened cells report false errors from the device cells alone; drc(fast)
    misses tap and latch-up rules: toolchain.md.)"""
    return "\n".join([
        f"load {cell}",
        "select top cell",
        "expand",
        f"flatten {flat}",
        f"load {flat}",
        "select top cell",
        f"drc style {FULL_DRC_STYLE}",
        "set _style [drc list style]",
        "drc on",
        "drc check",
        "drc catchup",
        "set _count [drc list count total]",
        "set _why [drc listall why]",
        f"set _f [open {fname} w]",
        'puts $_f "style $_style"',
        "if {[llength $_count] == 0} {set _count 0}",
        'puts $_f "count [lindex $_count end]"',
        "set _s [cif scale out]",
        "foreach {_reason _boxes} $_why {",
        '    regsub -all {\\s+} $_reason " " _reason',
        '    puts $_f "why [expr {[llength $_boxes]}] $_reason"',
        "    foreach _b $_boxes {",
        '        set _o {}',
        '        foreach _v $_b {lappend _o [expr {$_v * $_s}]}',
        '        puts $_f "at $_o"',
        "    }",
        "}",
        "close $_f",
    ])


def parse_drc(path: Path) -> dict:
    """Read the file written by tcl_full_drc -> {count, reasons: [(n, text)], style}.
    A file without a count line is an error, not zero; a file without a style line (or
    an empty style) is an error too: the deck that ran must be known."""
    count, reasons, style = None, [], None
    for line in Path(path).read_text().splitlines():
        if line.startswith("style"):
            tok = line.split()
            if tok[0] == "style" and len(tok) == 2:
                style = tok[1]
        elif line.startswith("count "):
            count = int(line.split()[1])
        elif line.startswith("why "):
            _, n, text = line.split(" ", 2)
            reasons.append((int(n), text))
    if count is None:
        raise MagicError(f"no DRC count in {path}")
    if style is None:
        raise MagicError(f"no DRC style line in {path}: the deck Magic ran is unknown")
    # `drc list count total` counts error tiles; trust the larger of the two figures
    count = max(count, sum(n for n, _ in reasons))
    return {"count": count, "reasons": reasons, "style": style}
