import json
import math
from dataclasses import dataclass, asdict, fields


class ParamsError(ValueError):
    pass


@dataclass
class Params:
    c1: float
    c2: float
    mirror: list
    tbreak: float
    gm1: float
    qinj1: float
    qinj2: float
    ileak: float
    a0: float
    cs: float
    swing: float = 1.0
    noise_v: float = 0.0
    corner: str = "nominal"
    source: str = "nominal values of the architecture"

    @classmethod
    def nominal(cls):
        return cls(
            c1=100e-15,
            c2=1e-12,
            mirror=[[64e-9, 10.0], [10e-6, 10.0]],
            tbreak=8e-9,
            gm1=150e-6,
            qinj1=0.0,
            qinj2=0.0,
            ileak=0.0,
            a0=1e4,
            cs=10e-12,
        )

    def __post_init__(self):
        self.check()

    def check(self):
        for name in ("c1", "c2", "tbreak", "gm1", "qinj1", "qinj2", "ileak", "a0", "cs",
                     "swing", "noise_v"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParamsError(f"{name} = {value!r} is not a finite number")
        for name in ("c1", "c2", "gm1", "a0", "swing"):
            if getattr(self, name) <= 0:
                raise ParamsError(f"{name} must be positive")
        for name in ("tbreak", "cs", "noise_v"):
            if getattr(self, name) < 0:
                raise ParamsError(f"{name} must not be negative")
        if not isinstance(self.corner, str) or not isinstance(self.source, str):
            raise ParamsError("corner and source must be text")

        # mirror ratio table, rising in current
        table = self.mirror
        if not isinstance(table, (list, tuple)) or not table:
            raise ParamsError("the mirror table is empty")
        previous = 0.0
        for row in table:
            if not isinstance(row, (list, tuple)) or len(row) != 2:
                raise ParamsError(f"mirror row {row!r} is not a (current, ratio) pair")
            current, ratio = row
            for value in (current, ratio):
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ParamsError(f"mirror row {row!r} holds a value that is not a finite number")
            if current <= previous or ratio <= 0:
                raise ParamsError("mirror currents must rise and ratios be positive")
            previous = current
        self.mirror = [[float(current), float(ratio)] for current, ratio in table]

    def save(self, path):
        self.check()
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)
            handle.write("\n")

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                record = json.load(handle)
        except OSError as error:
            raise ParamsError(f"cannot read {path}: {error}")
        except json.JSONDecodeError as error:
            raise ParamsError(f"{path} is not JSON: {error}")
        if not isinstance(record, dict):
            raise ParamsError(f"{path} holds no parameter record")
        known = {item.name for item in fields(cls)}
        unknown = set(record) - known
        if unknown:
            raise ParamsError(f"{path}: unknown parameters {sorted(unknown)}")
        # every field is required in a file, defaults included, so a short file cannot pass for a full one
        missing = known - set(record)
        if missing:
            raise ParamsError(f"{path}: missing parameters {sorted(missing)}")
        try:
            return cls(**record)
        except TypeError as error:
            raise ParamsError(f"{path}: {error}")
