"""echolattice command line"""

import argparse
import sys
from pathlib import Path

from echolattice.kit import Kit, KitError

BLOCKS = {"ota": "wlr_ota", "sos": "sos_lowpass", "prim-demo": "prim_demo"}


def build(block, kit_name, root):
    kit = Kit(kit_name)
    if block == "sos":
        return build_section(kit, root)
    if block == "prim-demo":
        return build_prim_demo(kit, root)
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


def build_prim_demo(kit, root):
    from echolattice.blocks import prim_demo

    # Draw the pair, the mirror and their ring, then raise the ports to pins
    print(f"build: drawing {prim_demo.NAME} from a pair, a mirror and a ring on {kit.name}", flush=True)
    gds, netlist, cell = prim_demo.build(kit, root)
    left, bottom, right, top = cell.box
    print(f"build: wrote {gds} ({right - left:.1f} um x {top - bottom:.1f} um) and {netlist} "
          f"with pins {' '.join(cell.ports)}", flush=True)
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
    ota = BLOCKS["ota"]
    print(f"build: exporting {ota} schematic for {kit.name}", flush=True)
    export(kit, ota, Path(root) / kit.name / ota)
    print(f"build: exporting {name} schematic for {kit.name}", flush=True)
    section.write_netlist(Path(root) / kit.name / name)
    return draw_section(kit, root)


def draw_section(kit, root):
    from echolattice.blocks.sos_lowpass import build_layout

    # Draw the layout from the netlists as written
    name = BLOCKS["sos"]
    outdir = Path(root) / kit.name / name
    netlist = outdir / f"{name}.spice"
    ota_netlist = Path(root) / kit.name / BLOCKS["ota"] / f"{BLOCKS['ota']}.spice"
    for path in (netlist, ota_netlist):
        if not path.is_file():
            raise OSError(f"{path} does not exist; run the build of the section first")
    print(f"build: drawing {name} layout from {netlist} and {ota_netlist}", flush=True)
    gds, plan = build_layout(kit, netlist, ota_netlist, outdir, devices_root=Path(root) / "devices")
    left, bottom, right, top = plan.bbox
    print(f"build: C1 {plan.c1_units} units and C2 {plan.c2_units} units in {plan.rows} rows, columns {plan.columns}, "
          f"centroids {plan.centroid_offset_um:.2f} um apart", flush=True)
    print(f"build: wrote {gds} ({right - left:.1f} um x {top - bottom:.1f} um, {plan.area_um2:.0f} um2)", flush=True)

    # Write the abstract
    from echolattice.blocks.sos_lowpass import section_elements
    from echolattice.views import write_lef

    ports, _ = section_elements(netlist)
    lef = write_lef(kit, gds, name, outdir, ports)
    print(f"build: wrote {lef} with pins {' '.join(ports)}", flush=True)
    return gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m echolattice")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="export a block's netlist and draw its layout")
    build_parser.add_argument("block", choices=sorted(BLOCKS))
    build_parser.add_argument("--kit", required=True)
    build_parser.add_argument("--root", default="build")
    draw_parser = commands.add_parser("draw", help="draw a block's layout from the netlists already in the build folder")
    draw_parser.add_argument("block", choices=["sos"])
    draw_parser.add_argument("--kit", required=True)
    draw_parser.add_argument("--root", default="build")
    args = parser.parse_args(argv)
    from echolattice.netlist import NetlistError

    try:
        if args.command == "build":
            build(args.block, args.kit, args.root)
        elif args.command == "draw":
            draw_section(Kit(args.kit), args.root)
    except (KitError, NetlistError, ValueError, OSError) as error:
        print(f"echolattice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
