"""Flow steps that cannot go stale or get lost: input hashes, atomic result folders, a lock.

Every step of a block's flow writes into `<build>/<step>.new/`, and only when the step
has finished is that folder swapped in for `<build>/<step>/` (the previous results are
kept until then: a failed or interrupted step leaves the last complete results in
place). Each step's `result.json` carries `inputs`: the hashes of what it was made from
(generator parameters and sources, the netlist, the layout, the deck, the spec's bench
conditions). A later step, and the check, recompute those hashes and refuse a result
whose inputs changed, with one line naming the step to rerun. A lock file in the build
folder stops a second concurrent run.

Errors a user can fix are `FlowError`s: one line naming the cause and the fix.
"""
from __future__ import annotations

import fcntl
import hashlib
import json
import os
import shutil
from contextlib import contextmanager
from pathlib import Path


class FlowError(RuntimeError):
    """An ordinary error: its message is one line that names the cause and the fix."""


class GateFailure(RuntimeError):
    """A step ran to the end and its gate failed (DRC errors, LVS mismatch, ...)."""


def sha_bytes(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()[:16]


def sha_text(text: str) -> str:
    return sha_bytes(text.encode())


def sha_obj(obj) -> str:
    """Hash of a JSON-able object (keys sorted)."""
    return sha_text(json.dumps(obj, sort_keys=True, default=str))


def sha_files(paths) -> str:
    """Hash of several files' names and contents (order-independent)."""
    h = hashlib.sha256()
    for p in sorted(Path(p) for p in paths):
        h.update(p.name.encode() + b"\0" + p.read_bytes() + b"\0")
    return h.hexdigest()[:16]


def save_json(path: Path, obj) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(json.dumps(obj, indent=1, sort_keys=False) + "\n")
    tmp.replace(path)


def load_result(build: Path, step: str, make_target: str = None) -> dict:
    """The finished result of `step`, or FlowError naming the target that makes it."""
    f = Path(build) / step / "result.json"
    if not f.is_file():
        raise FlowError(f"{step} has no result in {f.parent}: run `make {make_target or step}` first")
    return json.loads(f.read_text())


def result_or_none(build: Path, step: str):
    f = Path(build) / step / "result.json"
    return json.loads(f.read_text()) if f.is_file() else None


@contextmanager
def step_folder(build: Path, step: str):
    """Yield `<build>/<step>.new` (emptied first); when the block ends without an
    exception, it replaces `<build>/<step>`. On an exception (or Ctrl-C) the new folder
    is left for inspection and the previous results stay where they were."""
    build = Path(build)
    new, final, old = build / f"{step}.new", build / step, build / f"{step}.old"
    for f in (new, old):
        if f.exists():
            shutil.rmtree(f)
    new.mkdir(parents=True)
    yield new
    if final.exists():
        final.rename(old)
    new.rename(final)
    if old.exists():
        shutil.rmtree(old)


@contextmanager
def build_lock(build: Path):
    """One run at a time per build folder: a second run stops with a clear message."""
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    path = build / ".lock"
    fd = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
    try:
        try:
            fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            holder = Path(path).read_text().strip() or "?"
            raise FlowError(f"another run (pid {holder}) holds {path}: wait for it to end, "
                            f"or give this run its own folder (--build DIR)") from None
        os.ftruncate(fd, 0)
        os.write(fd, str(os.getpid()).encode())
        yield
    finally:
        os.close(fd)


def stale_inputs(recorded: dict, current: dict) -> list:
    """Names of the inputs whose recorded hash differs from the current one (an input
    that cannot be computed now, e.g. a deleted netlist, counts as changed)."""
    return [k for k, v in recorded.items() if current.get(k) != v]
