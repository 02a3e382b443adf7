"""Build every drawn cell of the table"""

import argparse
import os
import sys
import time
from multiprocessing import get_context
from pathlib import Path

from .. import library
from . import generate, lef, template

COMMAND = "python -m atoll.layout.build"


def _one(job):
    name, cells_dir, out_dir = job
    tech = template.make()
    try:
        return generate.generate(Path(cells_dir) / f"{name}.spice", tech, out_dir)
    except Exception as error:  # reported with the cell's name by the parent
        return {"cell": name, "error": f"{type(error).__name__}: {error}"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate the cells' GDS and the library LEF.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: every drawn cell)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--lef", default="build/lef/atoll.lef")
    args = parser.parse_args(argv)

    names = args.cells or [e.name for e in library.CELLS]
    for name in names:
        library.entry(name)
    start = time.monotonic()
    print(f"building {len(names)} cells on {args.jobs} processes", flush=True)
    jobs = [(name, args.cells_dir, args.gds_dir) for name in names]
    results = {}
    with get_context("spawn").Pool(args.jobs, maxtasksperchild=1) as pool:
        for result in pool.imap_unordered(_one, jobs):
            results[result["cell"]] = result
            if "error" in result:
                print(f"  {result['cell']}: FAILED: {result['error']}", flush=True)
            else:
                print(f"  {result['cell']}: {result['sites']} sites, {result['seconds']} s, {result['status']}",
                      flush=True)
    failed = [name for name in names if "error" in results[name]]
    if failed:
        print(f"build failed for {', '.join(failed)}", flush=True)
        return 1

    # The library LEF holds every cell of the table in table order
    if not args.cells:
        tech = template.make()
        text = lef.library(COMMAND, tech, [results[name]["lef"] for name in names])
        Path(args.lef).parent.mkdir(parents=True, exist_ok=True)
        Path(args.lef).write_text(text)
        print(f"wrote {args.lef}", flush=True)
    print(f"cells built in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
