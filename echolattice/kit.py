"""Process kit description"""

import os
import tomllib
from pathlib import Path

KIT_DIR = Path(__file__).parent / "kits"


class KitError(ValueError):
    pass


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

    def device_name(self, kind):
        if kind not in self.devices:
            raise KitError(f"kit {self.name} has no device kind {kind!r}; kinds: {', '.join(sorted(self.devices))}")
        return self.devices[kind]
