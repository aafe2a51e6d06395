"""echolattice command line"""

import argparse
import sys
from pathlib import Path

from echolattice.kit import Kit, KitError

BLOCKS = {"ota": "wlr_ota", "sos": "sos_lowpass"}


def build(block, kit_name, root):
    kit = Kit(kit_name)
    if block == "sos":
        return build_section(kit, root)
    from echolattice.netlist import export

    name = BLOCKS[block]
    outdir = Path(root) / kit.name / name

    # Export the schematic netlist
    print(f"build: exporting {name} schematic for {kit.name}", flush=True)
    netlist = export(kit, name, outdir)

    # Draw the layout from its sizes
    print(f"build: drawing {name} layout from {netlist}", flush=True)
    if block == "ota":
        from echolattice.blocks import wlr_ota

        gds, plan = wlr_ota.build(kit, netlist, outdir, devices_root=Path(root) / "devices")
    left, bottom, right, top = plan.bbox
    print(f"build: wrote {gds} ({right - left:.1f} um x {top - bottom:.1f} um)", flush=True)
    return gds


def build_section(kit, root):
    from echolattice.blocks import sos_lowpass
    from echolattice.netlist import export

    # Map the default Q before running xschem, so that an uncharacterised kit fails first
    section = sos_lowpass(kit)
    name = BLOCKS["sos"]
    print(f"build: {name} on {kit.name} with q {section.q:g} drawn as {section.q_drawn:.4g}, "
          f"C1 {section.c1_units} units ({section.c1_pf:g} pF), C2 {section.c2_units} units ({section.c2_pf:g} pF)", flush=True)

    # Export the OTA and the section netlists
    print(f"build: exporting {BLOCKS['ota']} schematic for {kit.name}", flush=True)
    export(kit, BLOCKS["ota"], Path(root) / kit.name / BLOCKS["ota"])
    print(f"build: exporting {name} schematic for {kit.name}", flush=True)
    netlist = section.write_netlist(Path(root) / kit.name / name)

    print(f"build: wrote {netlist}", flush=True)
    print(f"build: the {name} layout is not drawn yet, so no GDS is written", flush=True)
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m echolattice")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="export a block's netlist and draw its layout")
    build_parser.add_argument("block", choices=sorted(BLOCKS))
    build_parser.add_argument("--kit", required=True)
    build_parser.add_argument("--root", default="build")
    args = parser.parse_args(argv)
    from echolattice.netlist import NetlistError

    try:
        if args.command == "build":
            build(args.block, args.kit, args.root)
    except (KitError, NetlistError, ValueError, OSError) as error:
        print(f"echolattice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
