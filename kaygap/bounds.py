import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

BOUNDS = Path("signoff/prediction.bounds.toml")
KEYS = {"relative", "floor", "absolute", "unit", "about", "samples"}


class BoundError(Exception):
    pass


def number(name, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise BoundError(f"[{name}] gives {key} = {value!r}, not a number of at least zero")
    return float(value)


@dataclass(frozen=True)
class Bound:
    """How far a prediction may lie from the simulated figure: a share of it with a floor, or a fixed width."""

    name: str
    relative: float = 0.0
    floor: float = 0.0
    absolute: float | None = None
    unit: str = ""

    def allowed(self, simulated):
        if self.absolute is not None:
            return self.absolute
        return max(self.relative * abs(simulated), self.floor)

    def agrees(self, predicted, simulated):
        for value in (predicted, simulated):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BoundError(f"{self.name}: {value!r} is not a finite number")
        return abs(predicted - simulated) <= self.allowed(simulated)


def load(path=BOUNDS):
    """Every bound of the locked file, by figure name."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BoundError(f"no bounds file {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BoundError(f"{path} is not TOML: {error}") from None

    bounds = {}
    for name, row in data.items():
        if not isinstance(row, dict):
            raise BoundError(f"{path}: {name} is not a table of a bound")
        unknown = sorted(set(row) - KEYS)
        if unknown:
            raise BoundError(f"{path}: [{name}] has unknown keys {', '.join(unknown)}")
        if ("relative" in row) == ("absolute" in row):
            raise BoundError(f"{path}: [{name}] must give exactly one of relative and absolute")
        if "absolute" in row and "floor" in row:
            raise BoundError(f"{path}: [{name}] gives a floor to an absolute bound")
        values = {key: number(name, key, row[key]) for key in ("relative", "floor", "absolute") if key in row}
        bounds[name] = Bound(name, unit=str(row.get("unit", "")), **values)
    if not bounds:
        raise BoundError(f"{path} holds no bound")
    return bounds
