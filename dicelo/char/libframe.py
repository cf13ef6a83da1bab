"""What a Liberty file says its numbers mean, read from the file itself: the independent bench's
stimulus and measurement (dicelo.char.charlib, independent part) come from here and from nothing
the main bench uses.

A Liberty table entry is a time, energy or capacitance in the library's own units at an input
transition and a load of its own axes.  The header defines them:

* the units: `time_unit`, `voltage_unit`, `leakage_power_unit` and `capacitive_load_unit`;
  internal_power entries are in capacitive_load_unit x voltage_unit^2 (pF x V^2 = pJ);
* `nom_voltage` (in voltage_unit) and `nom_temperature` (C): the supply and temperature the
  library is characterised at;
* `slew_lower_threshold_pct_rise/_fall` and `slew_upper_threshold_pct_rise/_fall`: the
  points of the swing between which a rising (falling) transition is measured;
* `slew_derate_from_library`: a transition value of the library (an index_1 value, a
  rise_/fall_transition entry) times this derate is the time between those thresholds (the
  Liberty reference: "how the transition times found in the library need to be derated to
  match the transition times between the characterization trip points"; with thresholds
  30/70 and derate 0.5, a library value of 80 ps is 40 ps from 30 % to 70 %);
* `input_threshold_pct_rise/_fall` and `output_threshold_pct_rise/_fall`: the points of
  the swing at which an input edge and an output edge are timed for a delay;
* the tables' index_1 (input transition) and index_2 (output load) values.

So a linear input ramp at index_1 value s rises from 0 to the supply in
s x derate / (upper - lower) (thresholds as fractions of the swing), and a measured
threshold-to-threshold output time t is the table value t / derate.  Every one of the keys
above must be in the header and readable; a missing or garbled one is a FrameError, which the
independent check turns into a miss.  The axes are those of every timing and internal_power
table of every cell in the file, which must all be equal (within [liberty] index_match_rel);
tables with other axes are a FrameError naming the first such table.
"""
from __future__ import annotations

import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from ..tools import ToolError
from .liberty import parse_liberty

EDGES = ("rise", "fall")
SLEW_KEYS = tuple(f"slew_{w}_threshold_pct_{e}" for w in ("lower", "upper") for e in EDGES)
DELAY_KEYS = tuple(f"{io}_threshold_pct_{e}" for io in ("input", "output") for e in EDGES)
HEADER_KEYS = ("time_unit", "voltage_unit", "leakage_power_unit", "nom_voltage",
               "nom_temperature", "slew_derate_from_library") + SLEW_KEYS + DELAY_KEYS

_TIME = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
_VOLT = {"mV": 1e-3, "V": 1.0}
_POWER = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}
_CAP = {"ff": 1e-15, "pf": 1e-12}


class FrameError(ToolError):
    """A Liberty header the independent bench cannot read: a key missing or not readable."""


@dataclass(frozen=True)
class Frame:
    """The meaning of a Liberty file's numbers (see the module docstring), SI where a unit is
    named.  Thresholds are fractions of the swing by edge; index_1 / index_2 are in the
    library's own units."""
    time_s: float                     # one time_unit in s
    cap_f: float                      # one capacitive_load_unit in F
    volt_v: float                     # one voltage_unit in V
    power_w: float                    # one leakage_power_unit in W
    vdd: float                        # V: nom_voltage
    temp_c: float                     # C: nom_temperature
    derate: float                     # slew_derate_from_library
    slew_lower: tuple[float, float]   # (rise, fall)
    slew_upper: tuple[float, float]
    input_th: tuple[float, float]
    output_th: tuple[float, float]
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]

    @property
    def energy_j(self) -> float:
        """One internal_power unit in J: capacitive_load_unit x voltage_unit^2."""
        return self.cap_f * self.volt_v ** 2

    @property
    def slews_s(self) -> tuple[float, ...]:
        """index_1 in s: the library's transition values (not yet derated)."""
        return tuple(x * self.time_s for x in self.index_1)

    @property
    def loads_f(self) -> tuple[float, ...]:
        return tuple(x * self.cap_f for x in self.index_2)

    def _k(self, edge: str) -> int:
        if edge not in EDGES:
            raise FrameError(f"edge {edge!r}: 'rise' or 'fall'")
        return EDGES.index(edge)

    def ramp_s(self, i: int, edge: str) -> float:
        """0-100 % time of a linear input ramp of edge `edge` at index_1[i]: its time between
        the slew thresholds of that edge is index_1[i] x derate."""
        k = self._k(edge)
        return self.slews_s[i] * self.derate / (self.slew_upper[k] - self.slew_lower[k])

    def slew_levels(self, edge: str) -> tuple[float, float]:
        """(start, end) of a transition of `edge` as fractions of the swing: lower then upper
        for a rise, upper then lower for a fall."""
        k = self._k(edge)
        lo, hi = self.slew_lower[k], self.slew_upper[k]
        return (lo, hi) if edge == "rise" else (hi, lo)

    def transition_from_measured(self, t_s: float) -> float:
        """The library's transition value for a measured threshold-to-threshold time."""
        return t_s / self.derate

    def input_level(self, edge: str) -> float:
        return self.input_th[self._k(edge)]

    def output_level(self, edge: str) -> float:
        return self.output_th[self._k(edge)]

    def as_dict(self) -> dict:
        return asdict(self)

    @classmethod
    def from_dict(cls, d: dict) -> "Frame":
        try:
            return cls(**{k: (tuple(v) if isinstance(v, list) else v) for k, v in d.items()})
        except TypeError as e:
            raise FrameError(f"not a Liberty frame: {e}") from None

    def differences(self, other: "Frame") -> list[str]:
        """Names of the fields that differ (exactly) between two frames."""
        a, b = self.as_dict(), other.as_dict()
        return [k for k in a if a[k] != b[k]]


def _unit(text: str | None, scale: dict[str, float], key: str, where: str) -> float:
    if text is None:
        raise FrameError(f"{where}: the header has no {key}")
    m = re.fullmatch(r"\s*(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*", text)
    if not m or m.group(2) not in scale or not float(m.group(1)) > 0:
        raise FrameError(f"{where}: {key} {text!r} is not a unit of {sorted(scale)}")
    return float(m.group(1)) * scale[m.group(2)]


def _number(attrs: dict, key: str, where: str) -> float:
    if key not in attrs:
        raise FrameError(f"{where}: the header has no {key}")
    try:
        x = float(attrs[key])
    except (TypeError, ValueError):
        raise FrameError(f"{where}: {key} {attrs[key]!r} is not a number") from None
    if not math.isfinite(x):
        raise FrameError(f"{where}: {key} {attrs[key]!r} is not finite")
    return x


def _pct(attrs: dict, key: str, where: str) -> float:
    x = _number(attrs, key, where)
    if not 0 < x < 100:
        raise FrameError(f"{where}: {key} {x:g} is not between 0 and 100 %")
    return x / 100


def _axes(lib: dict, where: str, match_rel: float) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """index_1 and index_2 of every timing and internal_power table, which must be equal."""
    first, first_at = None, None
    for cname, cell in lib["cells"].items():
        for pname, pin in cell["pins"].items():
            groups = [(f"timing {k}", g["tables"]) for k, g in pin.get("timing", {}).items()]
            groups += [(f"internal_power {k}", g) for k, g in (pin.get("internal_power") or {}).items()]
            for gname, tables in groups:
                for tname, t in tables.items():
                    at = f"{cname}/{pname} {gname} {tname}"
                    axes = (t.get("index_1"), t.get("index_2"))
                    if axes[0] is None or axes[1] is None:
                        raise FrameError(f"{where}: {at} has no index_1 and index_2")
                    if first is None:
                        first, first_at = axes, at
                        continue
                    if any(len(a) != len(b) or any(abs(x - y) > match_rel * abs(y)
                                                   for x, y in zip(a, b))
                           for a, b in zip(axes, first)):
                        raise FrameError(f"{where}: {at} has axes {axes[0]} x {axes[1]}, "
                                         f"{first_at} {first[0]} x {first[1]}")
    if first is None:
        raise FrameError(f"{where}: no timing or internal_power table gives the axes")
    for name, axis in zip(("index_1", "index_2"), first):
        if not axis or any(not (math.isfinite(x) and x > 0) for x in axis):
            raise FrameError(f"{where}: {name} {axis} of {first_at} is not positive")
    return tuple(first[0]), tuple(first[1])


def frame_of(lib: dict, where: str = "liberty", match_rel: float = 0.0) -> Frame:
    """The Frame of a parsed Liberty file (dicelo.char.liberty.parse_liberty)."""
    a = lib.get("attrs", {})
    cap = lib.get("complex", {}).get("capacitive_load_unit")
    if not cap:
        raise FrameError(f"{where}: the header has no capacitive_load_unit")
    if len(cap) != 2:
        raise FrameError(f"{where}: capacitive_load_unit {cap} is not (number, unit)")
    try:
        cap_n = float(cap[0])
    except ValueError:
        raise FrameError(f"{where}: capacitive_load_unit {cap} is not (number, unit)") from None
    if not (math.isfinite(cap_n) and cap_n > 0) or cap[1].lower() not in _CAP:
        raise FrameError(f"{where}: capacitive_load_unit {cap} is not a unit of {sorted(_CAP)}")
    volt = _unit(a.get("voltage_unit"), _VOLT, "voltage_unit", where)
    vdd = _number(a, "nom_voltage", where) * volt
    derate = _number(a, "slew_derate_from_library", where)
    if not 0 < derate <= 1:
        raise FrameError(f"{where}: slew_derate_from_library {derate:g} is not in (0, 1]")
    pct = {k: _pct(a, k, where) for k in SLEW_KEYS + DELAY_KEYS}
    for e in EDGES:
        if not pct[f"slew_lower_threshold_pct_{e}"] < pct[f"slew_upper_threshold_pct_{e}"]:
            raise FrameError(f"{where}: slew_lower_threshold_pct_{e} is not below "
                             f"slew_upper_threshold_pct_{e}")
    if not vdd > 0:
        raise FrameError(f"{where}: nom_voltage {a['nom_voltage']} is not positive")
    idx1, idx2 = _axes(lib, where, match_rel)
    return Frame(time_s=_unit(a.get("time_unit"), _TIME, "time_unit", where),
                 cap_f=cap_n * _CAP[cap[1].lower()], volt_v=volt,
                 power_w=_unit(a.get("leakage_power_unit"), _POWER, "leakage_power_unit", where),
                 vdd=vdd, temp_c=_number(a, "nom_temperature", where), derate=derate,
                 slew_lower=tuple(pct[f"slew_lower_threshold_pct_{e}"] for e in EDGES),
                 slew_upper=tuple(pct[f"slew_upper_threshold_pct_{e}"] for e in EDGES),
                 input_th=tuple(pct[f"input_threshold_pct_{e}"] for e in EDGES),
                 output_th=tuple(pct[f"output_threshold_pct_{e}"] for e in EDGES),
                 index_1=idx1, index_2=idx2)


def read_frame(path: Path | str, match_rel: float = 0.0) -> Frame:
    """The Frame of a Liberty file; a file that does not parse is a FrameError too."""
    try:
        lib = parse_liberty(path)
    except (ToolError, OSError) as e:
        raise FrameError(f"{path}: not read: {e}") from None
    return frame_of(lib, str(path), match_rel)
