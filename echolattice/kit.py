"""Process kit description"""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT_DIR = Path(__file__).parent / "kits"


TAP_KINDS = ("psub", "nwell")


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Cut:
    """One contact cut, the conductor that covers it and their rules in um."""

    layer: str
    conductor: str
    size: float
    space: float
    enclose: float


@dataclass(frozen=True)
class TapKind:
    """How a tap of one kind is drawn and how a reader tells it from other shapes on the tap layer."""

    implant: str
    inside: tuple
    outside: tuple


@dataclass(frozen=True)
class ContactStack:
    """Taps and the cuts from diffusion up to metal1, lowest first."""

    cuts: tuple
    tap: str
    tap_enclose: float
    kinds: dict

    @property
    def first(self):
        return self.cuts[0]

    @property
    def top(self):
        return self.cuts[-1]

    @property
    def conductors(self):
        return [cut.conductor for cut in self.cuts]

    def strap(self, kit):
        """Width of a strap that covers one row of cuts on every conductor of the stack."""
        widths = [cut.size + 2 * cut.enclose for cut in self.cuts]
        widths += [kit.rules[f"{cut.conductor}_width"] for cut in self.cuts if f"{cut.conductor}_width" in kit.rules]
        return max(widths)

    def kind(self, name):
        if name not in self.kinds:
            raise KitError(f"no tap kind {name!r}; kinds: {', '.join(self.kinds)}")
        return self.kinds[name]


def known_kits():
    return sorted(path.stem for path in KIT_DIR.glob("*.toml"))


def _expand(value):
    if isinstance(value, str) and "$" in value:
        if "$PDK_ROOT" in value and not os.environ.get("PDK_ROOT"):
            raise KitError("PDK_ROOT is not set, so the kit's paths cannot be found")
        return os.path.expandvars(value)
    return value


class Kit:
    """Paths, device names, layers and generator rules of one process kit."""

    def __init__(self, name):
        path = KIT_DIR / f"{name}.toml"
        if not path.is_file():
            raise KitError(f"unknown kit {name!r}; known kits: {', '.join(known_kits())}")
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
            self.name = data["name"]
            self.data = data
            self.signoff_kit = data["signoff_kit"]
            self.device_source = data["device_source"]
            self.grid = data["grid_um"]
            self.supply = data["supply"]
            self.vdd = data["supply"]["vdd"]
            self.devices = {key: value for key, value in data["devices"].items() if isinstance(value, str)}
            self.cap_density = data["devices"]["cap_density_ff_um2"]
            self.limits = data.get("limits", {})
            self.layers = {key: tuple(value) for key, value in data["layers"].items()}
            self.rules = data["rules"]
        except (KeyError, TypeError, tomllib.TOMLDecodeError) as error:
            raise KitError(f"kit file {path} is incomplete or unreadable: {error!r}") from None

    def __repr__(self):
        return f"Kit({self.name!r})"

    def path(self, key):
        if key not in self.data:
            raise KitError(f"kit {self.name} has no path {key!r}")
        return _expand(self.data[key])

    def layer(self, key):
        if key not in self.layers:
            raise KitError(f"kit {self.name} has no layer {key!r}")
        return self.layers[key]

    def rule(self, key):
        if key not in self.rules:
            raise KitError(f"kit {self.name} has no rule {key!r}")
        return self.rules[key]

    def snap(self, value):
        """Round a length in um to the kit's manufacturing grid."""
        return round(round(value / self.grid) * self.grid, 6)

    def contacts(self):
        """The kit's [contact] table with the sizes, spaces and enclosures that [rules] gives its cuts.

        Each cut takes the rules CUT_size, CUT_space and CONDUCTOR_enclose_CUT, and the
        tap encloses the first cut by FIRST_tap_enclose.
        """
        table = self.data.get("contact")
        if table is None:
            raise KitError(f"kit {self.name} has no [contact] table")
        try:
            cuts = tuple(Cut(layer, conductor, self.rule(f"{layer}_size"), self.rule(f"{layer}_space"),
                             self.rule(f"{conductor}_enclose_{layer}")) for layer, conductor in table["stack"])
            if not cuts:
                raise KitError(f"kit {self.name}: the contact stack is empty")
            kinds = {}
            for name in TAP_KINDS:
                entry = table[name]
                kinds[name] = TapKind(entry["implant"], tuple(entry.get("inside", ())), tuple(entry.get("outside", ())))
            stack = ContactStack(cuts, table["tap"], self.rule(f"{cuts[0].layer}_tap_enclose"), kinds)
        except KitError:
            raise
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"kit {self.name}: the [contact] table is incomplete: {error!r}") from None

        # Check that every named layer exists
        names = [stack.tap] + [name for cut in cuts for name in (cut.layer, cut.conductor)]
        for kind in kinds.values():
            names += ([kind.implant] if kind.implant else []) + list(kind.inside) + list(kind.outside)
        for name in names:
            self.layer(name)
        return stack

    def mos_params(self, w, l, fingers, count):
        """Parameters of one MOS device line, named and scaled as the kit's models want them."""
        table = self.data.get("netlist")
        if table is None:
            raise KitError(f"kit {self.name} has no [netlist] table")
        try:
            unit = table["unit"]
            return (f"{table['width']}={w:g}{unit} {table['length']}={l:g}{unit} "
                    f"{table['fingers']}={fingers} {table['count']}={count}")
        except KeyError as error:
            raise KitError(f"kit {self.name}: the [netlist] table has no {error.args[0]!r}") from None

    def device_kind(self, model):
        """The device kind, such as pmos, whose model name is MODEL."""
        kinds = [kind for kind, name in self.devices.items() if name == model]
        if not kinds:
            raise KitError(f"kit {self.name} has no device named {model!r}; devices: {', '.join(sorted(self.devices.values()))}")
        return kinds[0]

    def device_name(self, kind):
        if kind not in self.devices:
            raise KitError(f"kit {self.name} has no device kind {kind!r}; kinds: {', '.join(sorted(self.devices))}")
        return self.devices[kind]
