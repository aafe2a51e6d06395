"""echolattice command line"""

import argparse
import sys
from pathlib import Path

from echolattice.kit import Kit, KitError

BLOCKS = {"ota": "wlr_ota"}


def build(block, kit_name, root):
    kit = Kit(kit_name)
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
