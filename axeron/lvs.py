"""netgen LVS in batch and its verdict, parsed from the report and the JSON file.

netgen exits 0 whatever the result (toolchain.md), so the verdict comes only from
the artifacts: the report must say "Circuits match uniquely." with no "Property
errors were found", and the JSON's last entry (the top cell) must have equal device
and net counts, no bad nets or elements, no property mismatches and equal pins.
A width off by 25 % still says "match uniquely" followed by property errors."""
import json
import shutil
import subprocess
from pathlib import Path

from . import kit


class LvsError(RuntimeError):
    pass


MATCH = "Circuits match uniquely."
PROPERTY_ERRORS = "Property errors were found"


def netgen_bin() -> str:
    exe = shutil.which("netgen")
    if not exe:
        raise LvsError("netgen is not on PATH")
    return exe


def run_netgen(layout_netlist: Path, layout_cell: str, schematic_netlist: Path, schematic_cell: str,
               folder: Path, name: str = "lvs") -> dict:
    """Run `netgen -batch lvs` in `folder`; the netlists are copied in so that every
    path on the command line is relative. Returns {report, json, log} paths; the
    report and the JSON are deleted first and required afterwards."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lay = folder / f"{name}_layout.spice"
    sch = folder / f"{name}_schematic.spice"
    if Path(layout_netlist).resolve() != lay.resolve():
        shutil.copyfile(layout_netlist, lay)
    if Path(schematic_netlist).resolve() != sch.resolve():
        shutil.copyfile(schematic_netlist, sch)
    report, js, log = folder / f"{name}.report", folder / f"{name}.json", folder / f"{name}.log"
    for f in (report, js, log):
        if f.exists():
            f.unlink()
    cmd = [netgen_bin(), "-batch", "lvs", f"{lay.name} {layout_cell}", f"{sch.name} {schematic_cell}",
           str(kit.netgen_setup()), report.name, "-json"]
    with open(log, "w") as out, open("/dev/null") as devnull:
        subprocess.run(cmd, cwd=folder, stdin=devnull, stdout=out, stderr=subprocess.STDOUT, check=False)
    if not report.is_file() or not js.is_file():
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-30:]) if log.is_file() else "(no log)"
        raise LvsError(f"netgen in {folder} wrote no {report.name}/{js.name}; log tail:\n{tail}")
    return {"report": report, "json": js, "log": log}


def lvs_verdict(report_text: str, json_obj) -> dict:
    """Verdict of one LVS run: {match, unique, property_errors, pins_equal, reasons};
    match only when every check passes. `json_obj` is the parsed netgen -json output
    (a list of entries). property_errors counts the top cell's property mismatches (at
    least 1 when the report says property errors were found)."""
    reasons = []
    unique = MATCH in report_text
    prop_errors = 1 if PROPERTY_ERRORS in report_text else 0
    pins_equal = False
    if MATCH not in report_text:
        reasons.append("report does not say 'Circuits match uniquely.'")
    if PROPERTY_ERRORS in report_text:
        reasons.append("report says 'Property errors were found' (property mismatch)")
    if not isinstance(json_obj, list) or not json_obj:
        reasons.append("JSON is not a non-empty list of cell entries")
    else:
        top = json_obj[-1]
        if not isinstance(top, dict):
            reasons.append("JSON last entry is not an object")
        else:
            devs = top.get("devices")
            if not devs or len(devs) != 2:
                reasons.append("JSON last entry has no device counts for both circuits")
            else:
                d1 = sorted((str(c), int(n)) for c, n in devs[0])
                d2 = sorted((str(c), int(n)) for c, n in devs[1])
                if d1 != d2:
                    reasons.append(f"device counts differ: layout {d1} vs schematic {d2}")
            nets = top.get("nets")
            if not nets or len(nets) != 2:
                reasons.append("JSON last entry has no net counts for both circuits")
            elif int(nets[0]) != int(nets[1]):
                reasons.append(f"net counts differ: layout {nets[0]} vs schematic {nets[1]}")
            for key in ("badnets", "badelements"):
                if key not in top:
                    reasons.append(f"JSON last entry has no '{key}'")
                elif top[key]:
                    reasons.append(f"{key}: {len(top[key])} unmatched")
            if "properties" in top and top["properties"]:
                reasons.append(f"property mismatches: {len(top['properties'])}")
                prop_errors = max(prop_errors, len(top["properties"]))
            pins = top.get("pins")
            if not pins or len(pins) != 2:
                reasons.append("JSON last entry has no pin lists for both circuits")
            else:
                p1, p2 = [str(p).lower() for p in pins[0]], [str(p).lower() for p in pins[1]]
                pins_equal = sorted(p1) == sorted(p2) and not any("(no matching pin)" in p for p in p1 + p2)
                if not pins_equal:
                    reasons.append(f"pins differ: layout {pins[0]} vs schematic {pins[1]}")
    return {"match": not reasons, "unique": unique, "property_errors": prop_errors,
            "pins_equal": pins_equal, "reasons": reasons}


def verdict_from_files(report: Path, js: Path) -> dict:
    text = Path(report).read_text(errors="replace")
    try:
        obj = json.loads(Path(js).read_text())
    except json.JSONDecodeError as e:
        return {"match": False, "unique": False, "property_errors": 0, "pins_equal": False,
                "reasons": [f"JSON unreadable: {e}"]}
    return lvs_verdict(text, obj)
