"""Batch ngspice: one run folder and one thread per run, results parsed from the log.

ngspice exits 0 after many failures, so a run passes only when every named scalar the
deck promises was printed as a number (the artifact decides, not the exit code)."""
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SPICEINIT = """* written by axeron.spice: one thread, hsa binning (W/nf), no model checks
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""

_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*" + _NUM + r"(?:\s|$)")


class SpiceError(RuntimeError):
    pass


def ngspice_bin() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise SpiceError("ngspice is not on PATH")
    return exe


def run_deck(deck_text: str, folder: Path, name: str = "bench", expect=()) -> dict:
    """Write `deck_text` into `folder` (created, with its .spiceinit), run ngspice in
    batch and return {name: float} for every `name = number` line of the log.
    Raises SpiceError if any of `expect` is missing or not finite."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.cir"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    if log.exists():
        log.unlink()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as f:
        subprocess.run([ngspice_bin(), "-b", deck.name], cwd=folder, stdout=f,
                       stderr=subprocess.STDOUT, env=env, check=False)
    if not log.is_file():
        raise SpiceError(f"ngspice left no log in {folder}")
    values = parse_log(log.read_text(errors="replace"))
    missing = [k for k in expect if k not in values or not math.isfinite(values[k])]
    if missing:
        text = log.read_text(errors="replace")
        cause = first_error(text) or "no error line in the log"
        first = ", ".join(missing[:3]) + (", ..." if len(missing) > 3 else "")
        tail = "\n".join(text.splitlines()[-15:])
        raise SpiceError(f"ngspice failed: {cause} (run folder {folder})\n"
                         f"{len(missing)} of {len(expect)} expected names missing: {first}\n"
                         f"log {log.name}, last lines:\n{tail}")
    return values


# log lines that name the cause of a failed run (case-insensitive), in the order they appear
_ERROR = re.compile(r"error|singular matrix|timestep too small|could not find|unknown subckt|no such",
                    re.I)
# a failed `meas` is a symptom: used only when the log names nothing else
_MEAS_FAIL = re.compile(r"^\s*(meas\b.*\bfailed!?|error:\s*measure\b)", re.I)


def first_error(text: str):
    """The first line of an ngspice log that names an error; lines of failed `meas`
    come only when nothing else is found. None if there is none."""
    fallback = None
    for line in text.splitlines():
        line = line.strip()
        if not line or not _ERROR.search(line) and not _MEAS_FAIL.match(line):
            continue
        if _MEAS_FAIL.match(line):
            fallback = fallback or line
            continue
        return line
    return fallback


def parse_log(text: str) -> dict:
    """Named scalars printed by `meas`, `print` and `echo name = value` lines."""
    out = {}
    for line in text.splitlines():
        if "failed" in line.lower():
            continue
        m = _MEAS.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def logical_lines(path: Path):
    """Lines of a SPICE file with '+' continuation lines joined to the line before."""
    lines, cur = [], ""
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+"):
            cur += " " + raw[1:]
        else:
            lines.append(cur)
            cur = raw
    lines.append(cur)
    return lines


def env_jobs():
    """AXERON_JOBS as a positive integer, or None when it is unset or empty."""
    v = os.environ.get("AXERON_JOBS", "").strip()
    if not v:
        return None
    try:
        n = int(v)
    except ValueError:
        n = 0
    if n < 1:
        raise SpiceError(f"AXERON_JOBS must be a positive integer, not {v!r}")
    return n


def subckt_body(path: Path, cell: str) -> list:
    """The logical lines (continuations joined, blank ones dropped) inside `.subckt cell`
    of a SPICE file; a file without that subcircuit raises SpiceError."""
    out, inside, found = [], False, False
    for line in logical_lines(path):
        tok = line.split()
        if not tok:
            continue
        head = tok[0].lower()
        if head == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
            found = found or inside
        elif head == ".ends":
            if inside:
                break
        elif inside:
            out.append(line)
    if not found:
        raise SpiceError(f"no .subckt {cell} in {path}")
    return out


def _headline(e: BaseException) -> str:
    """The exception's first non-empty line, its type named when it is not a SpiceError
    (an exception with an empty message still names its type)."""
    line = next((x.strip() for x in str(e).splitlines() if x.strip()), "")
    if isinstance(e, SpiceError) and line:
        return line
    return f"{type(e).__name__}: {line}" if line else type(e).__name__


def run_many(jobs, workers: int = None, progress=print):
    """Run [(key, fn, args...)] in parallel, one worker per core (AXERON_JOBS, a positive
    integer, caps it; empty or unset: one per core); returns {key: result}.
    Each job writes in its own folder; a finished job's result is kept if another fails."""
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)
    env = env_jobs()  # checked even when `workers` is given: a bad setting is an error
    workers = workers or env or max(1, cores)
    results, errors = {}, {}
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(fn, *args): key for key, fn, *args in jobs}
        for fut in futs:
            key = futs[fut]
            try:
                results[key] = fut.result()
                progress(f"  done {key}")
            except Exception as e:  # collected and re-raised after all finish
                errors[key] = e
                progress(f"  FAILED {key}: {_headline(e)}")
    if errors:
        first = "; ".join(f"{k}: {_headline(e)}" for k, e in errors.items())
        rest = "\n".join(f"--- {k}:\n{e}" for k, e in errors.items())
        raise SpiceError(f"{len(errors)} of {len(futs)} runs failed: {first}\n{rest}")
    return results
