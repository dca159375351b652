"""The gate that a signed-off netlist holds no ideal element.

A signed-off view of the comparator (the schematic subcircuit the benches simulate, the
LVS extraction, the parasitic extraction) may reach the kit's models only through X or
M (and D, Q, J, Z) elements of a `sky130_fd_pr__*` device. Anything else that would make
the result better than silicon is an offender:

- controlled and behavioural sources and switches: B E F G H S W, independent sources
  V I, inductors and coupling L K, transmission lines T O U P Y, XSPICE code models A,
  OSDI (Verilog-A) devices N, and any other element letter not named below;
- an R or C whose value is not a plain number with an optional SI suffix (an expression
  in braces or quotes, V(...) or I(...), a model name) or that carries a parameter that
  is not `name=<plain number>`;
- an M, D, Q, J or Z element whose model is not a `sky130_fd_pr__*` model;
- an X instance of a subcircuit that is neither a kit primitive (`sky130_fd_pr__*`), nor
  defined by a .subckt in the same file, nor named in `allowed_subckts`. Every line of
  the file is checked, so the bodies of the file's own subcircuits are checked too
  (recursively, whatever their depth);
- dot-cards other than .subckt .ends .end .param .global .option(s): a .model would
  define its own device, .include / .lib would bring in lines this check never reads,
  a .control block could alter the circuit.

Comments ('*' lines; ';' anywhere and '$' after white space inline) are dropped and
'+' continuation lines are joined to the element they continue (comment lines between
them are skipped), which keeps the number of the element's first line.

    python -m axeron.netcheck NETLIST...     # prints the offenders; exit 1 if any
"""
import re
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"

WHY_LETTER = {
    "B": "behavioural source (B)",
    "E": "voltage-controlled voltage source (E)",
    "F": "current-controlled current source (F)",
    "G": "voltage-controlled current source (G)",
    "H": "current-controlled voltage source (H)",
    "S": "voltage-controlled switch (S)",
    "W": "current-controlled switch (W)",
    "V": "independent voltage source (V)",
    "I": "independent current source (I)",
    "L": "inductor (L)",
    "K": "coupled inductors (K)",
    "A": "XSPICE code model (A)",
    "T": "lossless transmission line (T)",
    "O": "lossy transmission line (O)",
    "U": "uniform RC line (U)",
    "P": "coupled multiconductor line (P)",
    "Y": "transmission line (Y)",
    "N": "OSDI / Verilog-A device (N)",
}
MODEL_ELEMENTS = {"M": 4, "D": 2, "Q": 3, "J": 3, "Z": 3}   # letter -> least number of nodes
ALLOWED_DOT = {".subckt", ".ends", ".end", ".param", ".global", ".option", ".options"}

_NUM = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|mil|[tgkmunpfa])?(?:f|ohms?)?", re.I)
_TOKEN = re.compile(r"""'[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{]+(?:(?:'[^']*'|"[^"]*"|\{[^}]*\})[^\s'"{]*)*""")


def plain_number(tok: str) -> bool:
    """A plain number with an optional SI scale (t g meg k m u n p f a mil) and an
    optional unit (f, ohm): '1', '2.5e-3', '0.07274f', '10k', '1MEG', '3pF'."""
    return bool(_NUM.fullmatch(tok))


def strip_comment(line: str) -> str:
    """The line without its inline comment (';' anywhere, '$' at the start or after
    white space)."""
    line = line.split(";", 1)[0]
    m = re.search(r"(^|\s)\$", line)
    return line[:m.start()] if m else line


def elements(netlist_path):
    """[(line_number, logical_line)] of a SPICE file: comment lines dropped, inline
    comments stripped, '+' continuations joined; line numbers start at 1 and name the
    logical line's first physical line."""
    out = []
    for no, raw in enumerate(Path(netlist_path).read_text(errors="replace").splitlines(), start=1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = strip_comment(s).strip()
        if s.startswith("+"):
            if not out:
                out.append((no, s[1:].strip()))
            else:
                n0, text = out[-1]
                out[-1] = (n0, (text + " " + s[1:].strip()).strip())
            continue
        if s:
            out.append((no, s))
    return out


def tokens(line: str) -> list:
    """Whitespace-separated tokens; quoted and braced values stay whole, spaces around
    '=' are closed up, 'params:' is dropped."""
    line = re.sub(r"\s*=\s*", "=", line)
    return [t for t in _TOKEN.findall(line) if t.lower() != "params:"]


def _is_param(tok: str) -> bool:
    return "=" in tok


def _positional(toks):
    return [t for t in toks if not _is_param(t)]


def ideal_elements(netlist_path, allowed_subckts=None) -> list:
    """Every offending element of the SPICE file `netlist_path` as (line_number,
    line_text, why), in file order; [] for a clean netlist. `allowed_subckts` names
    subcircuits an X may instantiate without a definition in this file (case-insensitive).
    """
    lines = elements(netlist_path)
    defined = set()
    for _, text in lines:
        t = tokens(text)
        if t and t[0].lower() == ".subckt" and len(t) > 1:
            defined.add(t[1].lower())
    if isinstance(allowed_subckts, str):
        allowed_subckts = [allowed_subckts]
    allowed = {s.lower() for s in (allowed_subckts or ())}
    bad = []
    in_control = False
    for no, text in lines:
        toks = tokens(text)
        if not toks:
            continue
        head = toks[0]
        low = head.lower()
        if in_control:
            if low == ".endc":
                in_control = False
            continue
        if head.startswith("."):
            if low == ".control":
                in_control = True
                bad.append((no, text, "a .control block in the netlist (commands can alter the circuit)"))
            elif low not in ALLOWED_DOT:
                bad.append((no, text, f"dot-card {low} in the netlist: only the kit's models, no included or "
                                      f"locally defined ones"))
            continue
        letter = head[0].upper()
        why = _element_why(letter, toks, defined, allowed)
        if why:
            bad.append((no, text, why))
    if in_control:
        bad.append((lines[-1][0], lines[-1][1], ".control block without .endc"))
    return bad


def _element_why(letter, toks, defined, allowed):
    """Why the element is offending, or None."""
    name = toks[0]
    if letter in WHY_LETTER:
        return WHY_LETTER[letter]
    if letter in "RC":
        kind = {"R": "resistor", "C": "capacitor"}[letter]
        rest = toks[3:]
        if len(toks) < 4:
            return f"{kind} {name} without a value"
        if any(re.search(r"[vi]\s*\(", t, re.I) or t[0] in "{'\"" or "{" in t or "'" in t for t in rest):
            return f"behavioural {kind}: expression value {' '.join(rest)}"
        val = rest[0]
        key_val = val.split("=", 1)
        if len(key_val) == 2 and key_val[0].lower() in (letter.lower(), "r" if letter == "R" else "c"):
            val = key_val[1]
        if not plain_number(val):
            return f"{kind} value {rest[0]} is not a plain number"
        for t in rest[1:]:
            k, _, v = t.partition("=")
            if not v or not plain_number(v):
                return f"{kind} parameter {t} is not name=<plain number>"
        return None
    if letter in MODEL_ELEMENTS:
        pos = _positional(toks)
        if len(pos) < MODEL_ELEMENTS[letter] + 2:
            return f"element {name} without a model"
        # the model is the last positional token that is not a number (area) or 'off'
        # (a Q's optional substrate node comes before it)
        words = [t for t in pos[1 + MODEL_ELEMENTS[letter]:] if not plain_number(t) and t.lower() != "off"]
        if not words:
            return f"element {name} without a model"
        if not words[-1].lower().startswith(KIT_PREFIX):
            return f"model {words[-1]} is not a {KIT_PREFIX}* model of the kit"
        return None
    if letter == "X":
        pos = _positional(toks)
        if len(pos) < 2:
            return f"subcircuit instance {name} without a subcircuit name"
        sub = pos[-1]
        s = sub.lower()
        if s.startswith(KIT_PREFIX) or s in defined or s in allowed:
            return None
        return f"instance of subcircuit {sub}, neither a {KIT_PREFIX}* primitive nor defined in this file"
    return f"element type {letter} is not allowed in a signed-off netlist"


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlists", nargs="+", type=Path)
    ap.add_argument("--allow", action="append", default=[], help="subcircuit an X may use without a definition")
    a = ap.parse_args(argv)
    n = 0
    for p in a.netlists:
        bad = ideal_elements(p, a.allow)
        n += len(bad)
        print(f"{p}: {len(bad)} ideal element(s)")
        for no, text, why in bad:
            print(f"  {no}: {why}: {text[:100]}")
    return 1 if n else 0


if __name__ == "__main__":
    raise SystemExit(main())
