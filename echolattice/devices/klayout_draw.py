"""Device cells from KLayout PCells"""

# KLayout runs this file in batch (klayout -zz -r) with -rd jobs=FILE, technology=NAME and
# library=NAME. Each job names a cell, a PCell and its parameters. Each device is written
# flattened into CELL.gds in the job file's folder.

import json
import sys
from pathlib import Path

import pya

job_file = Path(jobs)
failed = []

# Find the kit's PCell library
pcells = pya.Library.library_by_name(library, technology)
if pcells is None:
    print(f"no PCell library {library} for technology {technology}; check KLAYOUT_PATH")
    sys.exit(2)

for job in json.loads(job_file.read_text()):
    cell_name = job["cell"]
    try:
        # Place the PCell variant in a layout of the kit's technology
        layout = pya.Layout()
        layout.technology_name = technology
        declaration = pcells.layout().pcell_declaration(job["pcell"])
        if declaration is None:
            raise ValueError(f"library {library} has no PCell {job['pcell']}")
        known = {parameter.name for parameter in declaration.get_parameters()}
        unknown = sorted(set(job["params"]) - known)
        if unknown:
            raise ValueError(f"PCell {job['pcell']} has no parameter {', '.join(unknown)}")
        variant = layout.add_pcell_variant(pcells, declaration.id(), job["params"])

        # Flatten it into a cell of our own name
        top = layout.create_cell(cell_name)
        top.insert(pya.CellInstArray(variant, pya.Trans()))
        top.flatten(-1, True)
        if top.bbox().empty():
            raise ValueError(f"PCell {job['pcell']} drew nothing for {job['params']}")
        options = pya.SaveLayoutOptions()
        options.select_cell(top.cell_index())
        layout.write(str(job_file.parent / f"{cell_name}.gds"), options)
        print(f"drew {cell_name} from {job['pcell']} {job['params']}")
    except Exception as error:
        print(f"failed {cell_name}: {error}")
        failed.append(cell_name)

if failed:
    sys.exit(1)
