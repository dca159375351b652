"""The one named corner table (axeron/corners.yaml) and its checks."""
from dataclasses import dataclass
from pathlib import Path

import yaml

TABLE = Path(__file__).with_name("corners.yaml")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    section: str
    temp: float
    vdd: float

    @property
    def name(self) -> str:
        return f"{self.section}_{self.temp:g}"


def table(path: Path = TABLE) -> dict:
    return yaml.safe_load(Path(path).read_text())


def corner(name: str, path: Path = TABLE) -> Corner:
    """'tt_27' -> Corner(tt, 27, vdd). Unknown section or temperature is an error."""
    t = table(path)
    try:
        sec, temp = name.rsplit("_", 1)
        temp = float(temp)
    except ValueError:
        raise CornerError(f"corner '{name}' is not <section>_<temp>") from None
    if sec not in t["sections"]:
        raise CornerError(f"unknown corner '{name}': section '{sec}' not in {t['sections']}")
    if temp not in [float(x) for x in t["temperatures"]]:
        raise CornerError(f"unknown corner '{name}': temperature {temp:g} not in {t['temperatures']}")
    return Corner(sec, temp, float(t["vdd"]))


def corner_set(name: str, path: Path = TABLE):
    t = table(path)
    if name not in t["sets"]:
        raise CornerError(f"unknown corner set '{name}' (have {sorted(t['sets'])})")
    return [corner(c, path) for c in t["sets"][name]]
