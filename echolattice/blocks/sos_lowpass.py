"""Second-order lowpass section"""

import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

from echolattice.kit import Kit

NAME = "sos_lowpass"
CAPS = ("mim",)
INTEGER_KEYS = ("c1_units", "c2_units_min", "c2_units_max")
REAL_KEYS = ("unit_pf", "unit_side_um", "lag_factor", "q_tolerance", "safe_ratio")
DEFAULT_Q = 1.0
CAP_LINE = r"^(X{name}\s+\S+\s+\S+\s+\S+)(.*)$"


class SectionError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    kit: str
    unit_pf: float
    unit_side_um: float
    c1_units: int
    c2_units_min: int
    c2_units_max: int
    lag_factor: float
    q_tolerance: float
    safe_ratio: float

    def q_drawn(self, c2_units):
        return self.lag_factor * math.sqrt(c2_units / self.c1_units)

    def default_units(self):
        """C2 unit count of the default section, at which the kit's safe ratio was measured."""
        return round(self.c1_units * (DEFAULT_Q / self.lag_factor) ** 2)

    def safe_ratio_at(self, c2_units):
        """Largest safe IB1 / IB2 for C2_UNITS, taking Q as growing with sqrt(IB1 / IB2) and with sqrt(C2).

        Below the default's unit count the ratio stays at the kit's. The lag makes Q grow faster than
        sqrt(IB1 / IB2), so scaling the ratio up there would overstate it.
        """
        return self.safe_ratio * min(1.0, self.default_units() / c2_units)

    def safe_units_max(self):
        """Largest C2 unit count whose safe ratio is at least 1."""
        return min(self.c2_units_max, math.floor(self.safe_ratio * self.default_units()))

    def q_safe_max(self):
        """The Q that the default section reaches at the kit's safe ratio."""
        return self.q_drawn(self.default_units()) * math.sqrt(self.safe_ratio)

    def pieces(self):
        """Reachable q as merged (low, high) intervals, one or more per C2 unit count."""
        pieces = []
        top = self.safe_units_max()
        for units in range(self.c2_units_min, top + 1):
            drawn = self.q_drawn(units)
            low = max(self.lag_factor * math.sqrt((units - 0.5) / self.c1_units), drawn / (1 + self.q_tolerance))
            high = self.lag_factor * math.sqrt((units + 0.5) / self.c1_units)
            if units == top:
                high = min(high, self.q_safe_max())
            if self.q_tolerance < 1:
                high = min(high, drawn / (1 - self.q_tolerance))
            if pieces and low <= pieces[-1][1]:
                pieces[-1] = (pieces[-1][0], high)
            else:
                pieces.append((low, high))
        return pieces

    def reach(self):
        pieces = self.pieces()
        text = f"reachable q on {self.kit}: {pieces[0][0]:.4g} to {pieces[-1][1]:.4g}"
        if len(pieces) > 1:
            text += f", with gaps between unit counts below {pieces[-1][0]:.4g}"
        return text


@dataclass(frozen=True)
class Section:
    kit: str
    cap: str
    q: float
    q_drawn: float
    c1_units: int
    c2_units: int
    unit_pf: float
    c1_pf: float
    c2_pf: float
    safe_ratio: float

    def write_netlist(self, outdir):
        """Export the section schematic to OUTDIR with this section's C2 unit count and return its path."""
        from echolattice.netlist import NetlistError, export

        kit = Kit(self.kit)
        side = section_table(kit).unit_side_um
        path = export(kit, NAME, outdir)

        # Check C1 as drawn in the schematic
        units = _cap_units(path, "C1", side)
        if units != self.c1_units:
            raise NetlistError(f"{path}: C1 has {units} units in the schematic, the kit's section table says {self.c1_units}")

        # Set the C2 unit count
        if _cap_units(path, "C2", side) != self.c2_units:
            pattern = re.compile(CAP_LINE.format(name="C2"), re.M | re.I)
            text = path.read_text()
            match = pattern.search(text)
            parameters = re.sub(r"\b(MF|m)=\S+", lambda found: f"{found.group(1)}={self.c2_units}", match.group(2))
            path.write_text(text[:match.start()] + match.group(1) + parameters + text[match.end():])
            print(f"sos_lowpass: set C2 to {self.c2_units} units in {path}", flush=True)

        # Read the file back
        units = _cap_units(path, "C2", side)
        if units != self.c2_units:
            raise NetlistError(f"{path}: C2 reads {units} units after writing {self.c2_units}")
        return path


def _cap_units(path, name, side):
    """The unit count of capacitor NAME, whose units must be SIDE square and carry equal MF and m."""
    from echolattice.netlist import NetlistError

    found = re.findall(CAP_LINE.format(name=name), Path(path).read_text(), re.M | re.I)
    if len(found) != 1:
        raise NetlistError(f"{path}: {len(found)} lines for capacitor {name}, expected one")
    parameters = dict(re.findall(r"\b(\w+)=(\S+)", found[0][1]))
    for key in ("W", "L"):
        if parameters.get(key) is None or not re.fullmatch(r"\d+\.?\d*", parameters[key]) or float(parameters[key]) != side:
            raise NetlistError(f"{path}: capacitor {name} has {key}={parameters.get(key)}, the kit's unit side is {side}")
    if "m" not in parameters:
        raise NetlistError(f"{path}: capacitor {name} carries no m")
    if parameters.get("MF", parameters["m"]) != parameters["m"]:
        raise NetlistError(f"{path}: capacitor {name} has MF={parameters['MF']} but m={parameters['m']}")
    if not re.fullmatch(r"[1-9]\d*", parameters["m"]):
        raise NetlistError(f"{path}: capacitor {name} has m={parameters['m']}, not a whole count")
    return int(parameters["m"])


def _is_real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def section_table(kit):
    """The kit's [section] table, checked."""
    data = kit.data.get("section")
    if data is None:
        raise SectionError(f"kit {kit.name} has no [section] table: the section is not characterised on {kit.name}, so no q is reachable")
    if not isinstance(data, dict):
        raise SectionError(f"kit {kit.name}: [section] is not a table")

    # Check the keys and their types
    values = {}
    for key in INTEGER_KEYS + REAL_KEYS:
        if key not in data:
            raise SectionError(f"kit {kit.name}: [section] has no {key}")
        value = data[key]
        whole = isinstance(value, int) and not isinstance(value, bool)
        if (key in INTEGER_KEYS and not whole) or not _is_real(value) or not math.isfinite(value):
            raise SectionError(f"kit {kit.name}: [section] {key} = {value!r} is not a {'whole ' if key in INTEGER_KEYS else ''}number")
        values[key] = value

    # Check the values make sense together
    for key in INTEGER_KEYS + ("unit_pf", "unit_side_um", "lag_factor"):
        if values[key] <= 0:
            raise SectionError(f"kit {kit.name}: [section] {key} = {values[key]} must be positive")
    if values["q_tolerance"] < 0:
        raise SectionError(f"kit {kit.name}: [section] q_tolerance = {values['q_tolerance']} must not be negative")
    if values["safe_ratio"] < 1:
        raise SectionError(f"kit {kit.name}: [section] safe_ratio = {values['safe_ratio']} must be at least 1")
    if values["c2_units_min"] > values["c2_units_max"]:
        raise SectionError(f"kit {kit.name}: [section] c2_units_min {values['c2_units_min']} exceeds c2_units_max {values['c2_units_max']}")
    table = Table(kit=kit.name, **values)
    if not table.c2_units_min <= table.default_units() <= table.c2_units_max:
        raise SectionError(f"kit {kit.name}: [section] the default q {DEFAULT_Q:g} draws {table.default_units()} C2 units, "
                           f"outside {table.c2_units_min} to {table.c2_units_max}, so its safe_ratio has no section")
    return table


def sos_lowpass(kit, cap="mim", q=DEFAULT_Q):
    """Map a requested Q onto the section's capacitor unit counts on KIT.

    q is the Q of an ideal second-order low-pass with the same peak gain at equal bias. The OTA's own lag
    raises the section's Q above sqrt(C2 / C1), by the kit's measured lag factor. Above the default q the
    section's safe bias ratio IB1 / IB2 is the kit's, measured at the default, times the square of the
    default's drawn q over this one's, and below it the kit's. A q whose safe ratio would fall below 1 is
    refused.
    """
    kit = kit if isinstance(kit, Kit) else Kit(kit)
    table = section_table(kit)

    # Check the request
    if cap not in CAPS:
        raise SectionError(f"cap {cap!r} is not available, only {', '.join(map(repr, CAPS))}; {table.reach()}")
    if not _is_real(q) or not math.isfinite(q) or q <= 0:
        raise SectionError(f"q {q!r} is not a finite positive number; {table.reach()}")

    # Map Q to the C2 unit count
    ratio = q / table.lag_factor
    exact = table.c1_units * ratio * ratio
    c2_units = round(exact) if math.isfinite(exact) else None
    if c2_units is None or not table.c2_units_min <= c2_units <= table.c2_units_max:
        raise SectionError(f"q {q:g} needs {exact:.4g} C2 units, outside {table.c2_units_min} to {table.c2_units_max}; {table.reach()}")

    # Check the drawn Q
    q_drawn = table.q_drawn(c2_units)
    if abs(q_drawn - q) / q > table.q_tolerance:
        below = c2_units - 1 if q < q_drawn else c2_units
        if below < table.c2_units_min:
            where = f"below the least drawn q {q_drawn:.4g} ({c2_units} C2 units)"
        elif below + 1 > table.c2_units_max:
            where = f"above the greatest drawn q {q_drawn:.4g} ({c2_units} C2 units)"
        else:
            where = (f"between drawn q {table.q_drawn(below):.4g} ({below} C2 units) "
                     f"and {table.q_drawn(below + 1):.4g} ({below + 1} C2 units)")
        raise SectionError(f"q {q:g} lies {where}, more than {table.q_tolerance:.0%} from a drawn q; {table.reach()}")

    # Check the safe bias ratio
    safe_ratio = table.safe_ratio_at(c2_units)
    if safe_ratio < 1:
        raise SectionError(
            f"q {q:g} draws {c2_units} C2 units (q {q_drawn:.4g}), whose safe bias ratio IB1 / IB2 would be "
            f"{safe_ratio:.3g}, below 1: the kit's safe ratio {table.safe_ratio:g} holds at {table.default_units()} "
            f"units, so q may not exceed {table.q_safe_max():.4g}, the Q that section reaches there; {table.reach()}")

    return Section(
        kit=kit.name,
        cap=cap,
        q=float(q),
        q_drawn=q_drawn,
        c1_units=table.c1_units,
        c2_units=c2_units,
        unit_pf=table.unit_pf,
        c1_pf=table.c1_units * table.unit_pf,
        c2_pf=c2_units * table.unit_pf,
        safe_ratio=safe_ratio,
    )
