# ---------------------------------------------------------------------------
# cli.py  Command line of clamp-sizer
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from clamp_sizer.generators.ota1 import write_netlist
from clamp_sizer.ota import first_cut


def build(args):
    build_dir = Path(args.build)
    sizes = first_cut()
    netlist = build_dir / "netlist" / "ota1.spice"
    write_netlist(sizes, netlist)
    print(f"wrote {netlist}")
    if not args.netlist_only:
        from clamp_sizer.layout.ota1 import build_layout
        gds = build_layout(sizes, build_dir)
        print(f"wrote {gds}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clamp-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="write the netlist and layout of ota1")
    build_parser.add_argument("--build", default="build", help="build folder")
    build_parser.add_argument("--netlist-only", action="store_true")
    build_parser.set_defaults(run=build)

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
