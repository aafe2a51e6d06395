"""Well-to-drain coupling study of the second-order section"""

import argparse
import math
import re
from fractions import Fraction
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from echolattice.kit import Kit  # noqa: E402
from echolattice.netlist import export, logical_lines, sizes  # noqa: E402

F0_TOLERANCE = 0.005
TRIM_STEPS = 8
MIM_UNITS = 4
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Corners of each kit: supply, temperature and model sections
# On ihp-sg13g2 they are the locked corners, capacitors included.
CORNERS = {
    "sky130A": {"tt": (1.8, 27, ["tt"]), "ss": (1.62, 0, ["ss"]), "ff": (1.98, 70, ["ff"])},
    "ihp-sg13g2": {"tt": (1.2, 27, ["mos_tt", "cap_typ"]), "ss": (1.08, 0, ["mos_ss", "cap_wcs"]),
                   "ff": (1.32, 70, ["mos_ff", "cap_bcs"])},
}
VIN = {"sky130A": 1.2, "ihp-sg13g2": 0.6}
IHP_MODELS = {"mos": "cornerMOSlv.lib", "cap": "cornerCAP.lib"}

# Solver options of each kit
# ihp-sg13g2 keeps reltol at its default, since a tighter one makes the kit's PSP models fail the operating
# point below about 1 nA, and ngspice then keeps a transient operating point that is not a solution.
OPTIONS = {"sky130A": ".options gmin=1e-15 reltol=1e-5 abstol=1e-16", "ihp-sg13g2": ".options gmin=1e-15 abstol=1e-15"}

# Unit of the ihp-sg13g2 capacitors: a square cap_cmim of 12.86 um, 0.25 pF at 1.5 fF/um2 and 40 aF/um of edge
CMIM_SIDE_UM = 12.86
CMIM_UNIT_PF = 0.25

# Study rows: name, output mirror gain M, pair units per side (None keeps the schematic's),
# C1 and C2 in pF, corner, capacitor model
ROWS = [
    ("m4", 4, None, 5.0, 5.0, "tt", "ideal"),
    ("m2", 2, None, 5.0, 5.0, "tt", "ideal"),
    ("m1", 1, None, 5.0, 5.0, "tt", "ideal"),
    ("m1_half_pair", 1, 5, 5.0, 5.0, "tt", "ideal"),
    ("m1_c7p5", 1, None, 7.5, 7.5, "tt", "ideal"),
    ("chosen_tt", 1, None, 5.0, 3.0, "tt", "ideal"),
    ("chosen_ss", 1, None, 5.0, 3.0, "ss", "ideal"),
    ("chosen_ff", 1, None, 5.0, 3.0, "ff", "ideal"),
    ("chosen_tt_mim", 1, None, 5.0, 3.0, "tt", "mim"),
    ("chosen_halved_c1", 1, None, 2.5, 3.0, "tt", "ideal"),
]

# Rows on ihp-sg13g2, M as units of XNO over units of XND
IHP_ROWS = [
    ("m1_eq", 1, None, 4.0, 4.0, "tt", "ideal"),
    ("m2_eq", 2, None, 4.0, 4.0, "tt", "ideal"),
    ("m0.5_eq", 0.5, None, 4.0, 4.0, "tt", "ideal"),
    ("m1_c2_3", 1, None, 4.0, 3.0, "tt", "ideal"),
    ("m1_c2_2.75", 1, None, 4.0, 2.75, "tt", "ideal"),
    ("m1_c2_2.5", 1, None, 4.0, 2.5, "tt", "ideal"),
    ("m1_c2_2", 1, None, 4.0, 2.0, "tt", "ideal"),
    ("chosen_tt", 1, None, 3.75, 2.75, "tt", "ideal"),
    ("chosen_ss", 1, None, 3.75, 2.75, "ss", "ideal"),
    ("chosen_ff", 1, None, 3.75, 2.75, "ff", "ideal"),
    ("chosen_tt_mim", 1, None, 3.75, 2.75, "tt", "mim"),
    ("chosen_ss_mim", 1, None, 3.75, 2.75, "ss", "mim"),
    ("chosen_ff_mim", 1, None, 3.75, 2.75, "ff", "mim"),
    ("chosen_halved_c1", 1, None, 1.875, 2.75, "tt", "ideal"),
]
KIT_ROWS = {"sky130A": ROWS, "ihp-sg13g2": IHP_ROWS}


class StudyError(RuntimeError):
    pass


def variant(netlist, outfile, mirror_gain, pair_units):
    """Copy the netlist with the output mirror gain and pair units changed through mult."""
    devices = sizes(netlist)
    units = {}
    if mirror_gain is not None:
        # Take a gain below 1 as more units of the diodes XND1 and XND2
        ratio = Fraction(mirror_gain).limit_denominator(8)
        base = devices["XND1"]["mult"]
        units.update({name: base * ratio.numerator for name in ("XNO1", "XNO2", "XNC1", "XNC2")})
        if ratio.denominator != 1:
            units.update({name: base * ratio.denominator for name in ("XND1", "XND2")})
    if pair_units is not None:
        units.update({"XMA": pair_units, "XMB": pair_units})
    lines = []
    for _, line in logical_lines(Path(netlist).read_text()):
        name = line.split()[0] if line else ""
        if name in units:
            line = re.sub(r"\bmult=\d+", f"mult={units[name]}", line)
            line = re.sub(r"\bm=\d+", f"m={units[name]}", line)
        lines.append(line)
    Path(outfile).write_text("\n".join(lines) + "\n")

    # Check that every change landed
    written = sizes(outfile)
    for name, count in units.items():
        if written[name]["mult"] != count:
            raise StudyError(f"{outfile}: {name} has mult {written[name]['mult']}, not {count}")
    return outfile


def capacitors(model, c1_pf, c2_pf, kit_name="sky130A"):
    if model == "ideal":
        return f"c1 v1 0 {c1_pf}p\nc2 vout 0 {c2_pf}p"
    if kit_name == "ihp-sg13g2":
        lines = []
        for name, node, value in (("xc1", "v1", c1_pf), ("xc2", "vout", c2_pf)):
            units = round(value / CMIM_UNIT_PF)
            if abs(units * CMIM_UNIT_PF - value) > 1e-9:
                raise StudyError(f"{name}: {value} pF is not a whole number of {CMIM_UNIT_PF} pF units")
            lines.append(f"{name} {node} 0 cap_cmim w={CMIM_SIDE_UM}u l={CMIM_SIDE_UM}u m={units}")
        return "\n".join(lines)
    lines = []
    for name, node, value in (("xc1", "v1", c1_pf), ("xc2", "vout", c2_pf)):
        # Size a square unit for MIM_UNITS units, with the model's 0.15 um edge growth
        side = math.sqrt(value * 1e3 / MIM_UNITS / 2.0) - 0.15
        lines.append(f"{name} {node} 0 sky130_fd_pr__cap_mim_m3_1 W={side:.2f} L={side:.2f} MF={MIM_UNITS} m={MIM_UNITS}")
    return "\n".join(lines)


def model_lines(kit, corner):
    """Model library lines of a kit at a corner."""
    sections = CORNERS[kit.name][corner][2]
    if kit.name == "sky130A":
        return f".lib {kit.path('spice_lib')} {sections[0]}"
    folder = Path(kit.path("pdk_dir")) / "libs.tech" / "ngspice" / "models"
    return "\n".join(f".lib {folder / IHP_MODELS[section.split('_')[0]]} {section}" for section in sections)


def spiceinit(kit):
    """ngspice start-up lines, with the kit's compiled PSP model on ihp-sg13g2."""
    if kit.name == "sky130A":
        return SPICEINIT
    osdi = Path(kit.path("pdk_dir")) / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
    return SPICEINIT + f"osdi '{osdi}'\n"


def simulate(deck_name, run_dir, values, init=SPICEINIT):
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(init)
    deck = (HERE / deck_name).read_text().format(**values)
    (run_dir / deck_name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=run_dir, capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    (run_dir / (deck_name + ".log")).write_text(log)
    if result.returncode != 0 or re.search(r"^Error|fatal", log, re.M | re.I):
        raise StudyError(f"ngspice failed on {run_dir / deck_name}, see its .log")
    return log


def read_response(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10:
        raise StudyError(f"{path}: unexpected response table")
    frequency, magnitude, phase = data[:, 0], data[:, 1], data[:, 2]

    # Fit a parabola in log frequency through the peak
    k = int(np.argmax(magnitude))
    if k == 0 or k == len(frequency) - 1:
        raise StudyError(f"{path}: the peak is at the edge of the sweep")
    a, b, c = np.polyfit(np.log10(frequency[k - 1:k + 2]), magnitude[k - 1:k + 2], 2)
    peak_db = c - b * b / (4 * a)
    peak_hz = 10 ** (-b / (2 * a))

    # Interpolate the -90 degree crossing
    crossing = np.where((phase[:-1] > -90) & (phase[1:] <= -90))[0]
    if len(crossing) != 1:
        raise StudyError(f"{path}: {len(crossing)} crossings of -90 degrees")
    j = crossing[0]
    f0_hz = 10 ** np.interp(-90, [phase[j + 1], phase[j]], [np.log10(frequency[j + 1]), np.log10(frequency[j])])
    return peak_db, peak_hz, f0_hz, magnitude[0]


def trim(kit, netlist, row, run_dir, target_hz, iref):
    name, _, _, c1_pf, c2_pf, corner, cap_model = row
    vdd, temp, _ = CORNERS[kit.name][corner]
    for step in range(TRIM_STEPS):
        values = dict(models=model_lines(kit, corner), options=OPTIONS[kit.name], temp=temp, netlist=netlist, vdd=vdd, vin=VIN[kit.name],
                      iref=f"{iref:.6e}", capacitors=capacitors(cap_model, c1_pf, c2_pf, kit.name),
                      fstart=f"{target_hz / 100:g}", fstop=f"{target_hz * 100:g}")
        log = simulate("section_ac.sp", run_dir, values, spiceinit(kit))
        peak_db, peak_hz, f0_hz, dc_db = read_response(run_dir / "response.txt")
        print(f"  {name}: iref {iref * 1e9:.3f} nA gives f0 {f0_hz:.1f} Hz, peak {peak_db:.3f} dB", flush=True)
        if abs(f0_hz / target_hz - 1) < F0_TOLERANCE:
            match = re.search(r"^op idd_a (\S+)", log, re.M)
            if match is None:
                raise StudyError(f"{run_dir}: no operating point line")
            return dict(iref=iref, f0=f0_hz, peak=peak_db, peak_hz=peak_hz, dc=dc_db, idd=-float(match.group(1)))
        iref *= target_hz / f0_hz
    raise StudyError(f"{name}: f0 did not reach {target_hz} Hz within {TRIM_STEPS} steps")


def admittance(kit, netlist, corner, iref, run_dir, f0_hz):
    """Transconductance and the equivalent capacitance of its lag at f0."""
    vdd, temp, _ = CORNERS[kit.name][corner]
    values = dict(models=model_lines(kit, corner), options=OPTIONS[kit.name], temp=temp, netlist=netlist, vdd=vdd,
                  vin=VIN[kit.name], iref=f"{iref:.6e}", fstart=f"{f0_hz / 10:g}", fstop=f"{f0_hz * 10:g}")
    simulate("ota_admittance.sp", run_dir, values, spiceinit(kit))
    data = np.loadtxt(run_dir / "admittance.txt", skiprows=1)
    k = int(np.argmin(abs(np.log(data[:, 0] / f0_hz))))
    g, b = data[k, 1], data[k, 2]
    return g, -b / (2 * math.pi * data[k, 0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", default="sky130A", choices=sorted(KIT_ROWS))
    parser.add_argument("--rows", help="comma-separated row names, all of the kit's rows by default")
    parser.add_argument("--out", help="run folder, build/studies/coupling on sky130A and "
                                      "build/studies/coupling_ihp-sg13g2 on ihp-sg13g2 by default")
    parser.add_argument("--f0", type=float, default=1000.0)
    args = parser.parse_args(argv)
    rows = KIT_ROWS[args.kit]
    wanted = args.rows.split(",") if args.rows else [row[0] for row in rows]
    unknown = set(wanted) - {row[0] for row in rows}
    if unknown:
        parser.error(f"unknown rows {sorted(unknown)}")
    default_out = "coupling" if args.kit == "sky130A" else f"coupling_{args.kit}"
    out = Path(args.out or ROOT / "build" / "studies" / default_out).resolve()

    # Export the schematic netlist
    kit = Kit(args.kit)
    netlist = export(kit, "wlr_ota", out / "netlist")

    results = []
    for row in (row for row in rows if row[0] in wanted):
        name, gain, pair_units, c1_pf, c2_pf, corner, cap_model = row
        print(f"row {name}: M = {gain}, C1 = {c1_pf} pF, C2 = {c2_pf} pF, {corner}, {cap_model} capacitors", flush=True)
        run_dir = out / name
        run_dir.mkdir(parents=True, exist_ok=True)
        deck_netlist = variant(netlist, run_dir / "wlr_ota.spice", gain, pair_units)
        guess = 4e-9 * (args.f0 / 1e3) * math.sqrt(c1_pf * c2_pf) / 5.0 / gain
        result = trim(kit, deck_netlist, row, run_dir, args.f0, guess)
        g, c_lag = admittance(kit, deck_netlist, corner, result["iref"], run_dir / "admittance", args.f0)
        results.append((row, result, g, c_lag))

    # Print the table
    print()
    print("| Row | M | C1 pF | C2 pF | Corner | Capacitors | Iref nA | f0 Hz | Peak dB | Peak at Hz | DC dB | IDD nA | Gm nS | Lag pF |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for row, r, g, c_lag in results:
        name, gain, pair_units, c1_pf, c2_pf, corner, cap_model = row
        print(f"| {name} | {gain} | {c1_pf} | {c2_pf} | {corner} | {cap_model} | {r['iref'] * 1e9:.3f} | {r['f0']:.1f} | "
              f"{r['peak']:.2f} | {r['peak_hz']:.0f} | {r['dc']:.3f} | {r['idd'] * 1e9:.1f} | {g * 1e9:.1f} | {c_lag * 1e12:.3f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"coupling study: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
