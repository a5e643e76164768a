"""xschem netlists of the drawn cells."""

import argparse
import os
import shutil
import sys
import subprocess
from pathlib import Path


class NetlistError(RuntimeError):
    pass


def xschem(schematic, out_dir, name, library=None):
    """Netlist one schematic as a subcircuit, as the Makefile does."""
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    home = Path(os.environ.get("HOME", "/tmp"))
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rc = Path(root) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    script = "set top_is_subckt 1; set undo_type memory"
    if library:
        script += f"; append XSCHEM_LIBRARY_PATH :{Path(library).resolve()}"
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", script,
                             "-o", str(out_dir.resolve()), "-N", name, str(schematic)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    netlist = out_dir / name
    if result.returncode != 0 or not netlist.is_file():
        raise NetlistError(f"xschem failed on {schematic} (exit {result.returncode}): {result.stderr.strip()[:300]}")
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nunquant.netlist", description="netlist a schematic with xschem")
    parser.add_argument("schematic")
    parser.add_argument("out_dir")
    args = parser.parse_args(argv)
    name = Path(args.schematic).stem
    try:
        # a block finds the symbols of its cells beside its own schematic
        written = xschem(args.schematic, args.out_dir, f"{name}.spice", library=Path(args.schematic).parent)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 2
    if f".subckt {name} " not in written.read_text():
        print(f"netlist: {written} has no .subckt {name}", file=sys.stderr)
        return 2
    print(written)
    return 0


if __name__ == "__main__":
    sys.exit(main())
