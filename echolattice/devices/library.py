"""Device cells from the kit's generators"""

import hashlib
import json
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from echolattice.devices.pads import PadError, add_gate_pads
from echolattice.devices.stack import StackError, series_stack
from echolattice.devices.terminals import TerminalError, find_plates, find_terminals

GENERATOR_TIMEOUT_S = 600
GENERATORS = ("magic", "klayout")
DRAW_SCRIPT = Path(__file__).with_name("klayout_draw.py")
OUTPUT_LINES = 15


class DeviceError(ValueError):
    pass


@dataclass
class Device:
    """One generated device: its GDS cell, bounding box and terminal shapes in um."""

    kit: object
    kind: str
    params: dict
    cell_name: str
    gds: Path
    bbox: tuple
    terminals: dict = field(default_factory=dict)

    @property
    def width(self):
        return self.bbox[2] - self.bbox[0]

    @property
    def height(self):
        return self.bbox[3] - self.bbox[1]

    def read_into(self, layout):
        """Copy the device cell into a layout and return the new cell."""
        source = db.Layout()
        source.read(str(self.gds))
        existing = layout.cell(self.cell_name)
        if existing is not None:
            return existing
        target = layout.create_cell(self.cell_name)
        target.copy_tree(source.cell(self.cell_name))
        return target


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _check_params(kit, kind, w, l, nf, guard, stack=1):
    try:
        model = kit.device_name(kind)
    except Exception as error:
        raise DeviceError(str(error)) from None
    if kind not in ("pmos", "nmos"):
        raise DeviceError(f"unknown MOS kind {kind!r}; use pmos or nmos")
    limits = kit.limits.get(kind, {})
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise DeviceError(f"{model}: finger count must be a positive integer, got {nf!r}")
    if not _is_number(l) or l <= 0:
        raise DeviceError(f"{model}: length must be a positive number of um, got {l!r}")
    if not _is_number(w) or w <= 0:
        raise DeviceError(f"{model}: width must be a positive number of um, got {w!r}")
    if l < limits.get("l_min", 0):
        raise DeviceError(f"{model}: length {l} um is below the kit's minimum {limits['l_min']} um")
    if l > limits.get("l_max", float("inf")):
        raise DeviceError(f"{model}: length {l} um is above the kit's maximum {limits['l_max']} um")
    if w / nf < limits.get("w_min", 0):
        raise DeviceError(f"{model}: finger width {w / nf:.3f} um is below the kit's minimum {limits['w_min']} um")
    if guard not in (0, 1):
        raise DeviceError(f"{model}: guard must be 0 or 1, got {guard!r}")
    if not isinstance(stack, int) or isinstance(stack, bool) or stack < 1:
        raise DeviceError(f"{model}: stack must be a positive integer, got {stack!r}")
    if stack > 1 and nf > 1:
        raise DeviceError(f"{model}: a stack's devices have one finger each, got nf {nf} with stack {stack}")
    if stack > 1 and kit.device_source != "klayout":
        raise DeviceError(f"{model}: series stacks are not supported with the kit's {kit.device_source} generator")
    return model


class DeviceLibrary:
    """Cache of device GDS files under build/devices/KIT, filled by one generator batch per build.

    The kit's device_source picks the generator: Magic's draw procedures or KLayout PCells.
    """

    def __init__(self, kit, root="build/devices"):
        if kit.device_source not in GENERATORS:
            raise DeviceError(f"kit {kit.name} draws devices with {kit.device_source}, which this library does not run")
        self.kit = kit
        self.root = Path(root).resolve() / kit.name
        self.pending = {}
        self.devices = {}

    def mos(self, kind, w, l, nf=1, stack=1, guard=0):
        """Request a MOS device with total width w and length l in um, nf fingers.

        With stack K above 1 it is K devices of width w and length l in series on one diffusion, drawn
        as the kit's PCell of K gates with the contacts between the gates removed.
        """
        model = _check_params(self.kit, kind, w, l, nf, guard, stack)
        w = self.kit.snap(w)
        l = self.kit.snap(l)
        finger_w = self.kit.snap(w / nf)
        if self.kit.device_source == "magic":
            # Draw gate contacts at the bottom only, because rows join only those and a lone top pad
            # on a short gate is below the metal1 minimum area.
            params = {"model": model, "w": finger_w, "l": l, "nf": nf, "guard": guard, "topc": 0}
        else:
            if guard:
                raise DeviceError(f"{model}: the kit's PCell draws no guard ring, so guard must be 0")
            params = {"model": model, "pcell": self._pcell(kind), "w": finger_w, "l": l, "nf": nf,
                      "gate_pad": self._gate_pad()}

            # Keep the key of a single device as it was, so that cached cells stay valid
            if stack > 1:
                params["stack"] = stack
        key = hashlib.sha1(json.dumps(params, sort_keys=True).encode()).hexdigest()[:10]
        short = "pfet" if kind == "pmos" else "nfet"
        count = f"s{stack}" if stack > 1 else f"nf{nf}"
        cell = f"{short}_w{_tag(w)}_l{_tag(l)}_{count}_{key}"
        self.pending[cell] = (kind, params)
        return cell

    def mim(self, w, l):
        """Request one MIM capacitor unit of w by l um, with its top plate brought up to the metal above."""
        model = self.kit.device_name("cap")
        limits = self.kit.limits.get("cap", {})
        for name, value in (("width", w), ("length", l)):
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise DeviceError(f"{model}: {name} must be a positive number of um, got {value!r}")
            if not limits.get("side_min", 0) <= value <= limits.get("side_max", float("inf")):
                raise DeviceError(f"{model}: {name} {value} um lies outside the kit's {limits['side_min']} um to {limits['side_max']} um")
        if self.kit.device_source == "magic":
            params = {"model": model, "w": self.kit.snap(w), "l": self.kit.snap(l), "nx": 1, "ny": 1}
        else:
            params = {"model": model, "pcell": self._pcell("cap"), "w": self.kit.snap(w), "l": self.kit.snap(l)}
        key = hashlib.sha1(json.dumps(params, sort_keys=True).encode()).hexdigest()[:10]
        cell = f"mim_w{_tag(params['w'])}_l{_tag(params['l'])}_{key}"
        self.pending[cell] = ("cap", params)
        return cell

    def build(self):
        """Generate every requested device not yet cached, in one generator process."""
        self.root.mkdir(parents=True, exist_ok=True)
        missing = {cell: item for cell, item in self.pending.items() if not (self.root / f"{cell}.gds").is_file()}
        if missing:
            runners = {"magic": self._run_magic, "klayout": self._run_klayout}
            runners[self.kit.device_source](missing)
        for cell, (kind, params) in self.pending.items():
            if cell not in self.devices:
                self.devices[cell] = self._load(cell, kind, params)
        return self.devices

    def get(self, cell):
        if cell not in self.devices:
            self.build()
        return self.devices[cell]

    def _pcell(self, kind):
        pcells = self.kit.data.get("pcells", {})
        for key in ("library", kind):
            if key not in pcells:
                raise DeviceError(f"kit {self.kit.name} names no {key} in its [pcells] table")
        return pcells[kind]

    def _gate_pad(self):
        if "gate_pad" not in self.kit.data:
            raise DeviceError(f"kit {self.kit.name} has no [gate_pad] table for its MOS PCells")
        return dict(self.kit.data["gate_pad"])

    def _load(self, cell, kind, params, path=None):
        path = path or self.root / f"{cell}.gds"
        layout = db.Layout()
        layout.read(str(path))
        top = layout.cell(cell)
        if top is None:
            raise DeviceError(f"{path} holds no cell {cell}")
        box = top.dbbox()
        if kind == "cap":
            terminals = find_plates(self.kit, layout, top)
        else:
            terminals = find_terminals(self.kit, layout, top, kind)
        return Device(self.kit, kind, params, cell, path, (box.left, box.bottom, box.right, box.top), terminals)

    def _run_magic(self, missing):
        if shutil.which("magic") is None:
            raise DeviceError("magic is not on PATH")
        lines = []
        for cell, (kind, params) in missing.items():
            proc = f"sky130::{params['model']}"
            values = " ".join(f"{key} {value}" for key, value in params.items() if key != "model")
            lines += [
                f"# Draw {cell}",
                f"set p [dict merge [{proc}_defaults] {{{values}}}]",
                f"set p [{proc}_check $p]",
                f"load {cell} -silent",
                f"{proc}_draw $p",
                f"gds write {cell}.gds",
            ]
        lines.append("quit -noprompt")
        with tempfile.TemporaryDirectory(prefix="devices-", dir=self.root) as work:
            script = Path(work) / "draw.tcl"
            script.write_text("\n".join(lines) + "\n")
            command = ["magic", "-dnull", "-noconsole", "-rcfile", self.kit.path("magicrc"), str(script)]
            result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=GENERATOR_TIMEOUT_S,
                                    env=dict(os.environ, HOME=work))
            for cell in missing:
                made = Path(work) / f"{cell}.gds"
                if not made.is_file():
                    tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
                    raise DeviceError(f"magic wrote no GDS for {cell} (exit {result.returncode}):\n{tail}")
            for cell in missing:
                shutil.move(str(Path(work) / f"{cell}.gds"), self.root / f"{cell}.gds")

    def _run_klayout(self, missing):
        if shutil.which("klayout") is None:
            raise DeviceError("klayout is not on PATH")
        library = self.kit.data.get("pcells", {}).get("library")
        jobs = [{"cell": cell, "pcell": params["pcell"], "params": _pcell_params(kind, params)}
                for cell, (kind, params) in missing.items()]
        with tempfile.TemporaryDirectory(prefix="devices-", dir=self.root) as work:
            job_file = Path(work) / "jobs.json"
            job_file.write_text(json.dumps(jobs, indent=1) + "\n")
            command = ["klayout", "-zz", "-r", str(DRAW_SCRIPT), "-rd", f"jobs={job_file}",
                       "-rd", f"technology={self.kit.data['technology']}", "-rd", f"library={library}"]

            # Keep KLayout's settings and the PCell library's preprocessed modules in the work folder
            env = dict(os.environ, HOME=work, TMPDIR=work, KLAYOUT_PATH=self.kit.path("klayout_path"))
            try:
                result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                                        timeout=GENERATOR_TIMEOUT_S, env=env)
            except subprocess.TimeoutExpired:
                raise DeviceError(f"klayout did not draw {len(missing)} devices within {GENERATOR_TIMEOUT_S} s") from None
            tail = "\n".join((result.stdout + result.stderr).splitlines()[-OUTPUT_LINES:])
            if result.returncode != 0:
                raise DeviceError(f"klayout failed (exit {result.returncode}):\n{tail}")

            # Add gate pads and check each device before it enters the cache
            for cell, (kind, params) in missing.items():
                made = Path(work) / f"{cell}.gds"
                if not made.is_file():
                    raise DeviceError(f"klayout wrote no GDS for {cell} (exit {result.returncode}):\n{tail}")
                try:
                    if kind != "cap":
                        _finish_mos(self.kit, made, cell, params.get("stack", 1))
                    device = self._load(cell, kind, params, made)
                    if kind != "cap":
                        _check_fingers(device, params)
                except (PadError, StackError, TerminalError) as error:
                    raise DeviceError(f"{cell} from klayout is not usable: {error}") from None
            for cell in missing:
                shutil.move(str(Path(work) / f"{cell}.gds"), self.root / f"{cell}.gds")


def _pcell_params(kind, params):
    """PCell parameters as the kit's library takes them, lengths as strings in um."""
    if kind == "cap":
        return {"w": _um(params["w"]), "l": _um(params["l"])}
    gates = params["nf"] * params.get("stack", 1)
    return {"w": _um(params["w"] * gates), "l": _um(params["l"]), "ng": gates}


def _finish_mos(kit, path, cell_name, stack=1):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise PadError(f"{path.name} holds no cell {cell_name}")
    if stack > 1:
        series_stack(kit, layout, cell, stack)
    add_gate_pads(kit, layout, cell)
    layout.write(str(path))


def _check_fingers(device, params):
    """Check the finder reads the device as drawn: nf fingers in parallel or a stack of gates in series."""
    stack = params.get("stack", 1)
    fingers = stack if stack > 1 else params["nf"]
    found = device.terminals["fingers"], device.terminals["series"]
    if found != (fingers, stack > 1):
        raise TerminalError(f"{device.cell_name}: the finder reads {found[0]} fingers, series {found[1]}, "
                            f"for {fingers} fingers, series {stack > 1}")


def _um(value):
    return f"{round(value, 6):g}u"


def _tag(value):
    return f"{value:g}".replace(".", "p")
