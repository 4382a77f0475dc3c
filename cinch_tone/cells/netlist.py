# Simulation netlists of cells and testbenches
import pathlib
import re
import sys

from cinch_tone import arguments
from cinch_tone.cells import schematic

BENCH_END = re.compile(r"^\*\*\.ends\s*$", re.M)
DEVICE_UNDER_TEST = re.compile(r"^xdut\s", re.M | re.I)


def bench_deck(text, source):
    # Keep the testbench's own lines, leaving the cells to the simulator's caller
    end = BENCH_END.search(text)
    if end is None:
        raise schematic.SchematicError(f"the netlist of {source} has no **.ends line after the testbench")
    body = text[:end.end()].splitlines()[1:]
    if not any(DEVICE_UNDER_TEST.match(line) for line in body):
        raise schematic.SchematicError(f"{source} instantiates no xdut")
    return "\n".join([f"* {pathlib.Path(source).stem} testbench of tonegen, netlisted by xschem from {source}",
                      *body, ".end"]) + "\n"


def write_cell(kit, source, folder):
    # Netlist a written cell as a subcircuit
    text = schematic.simulation_netlist(kit, source, folder, as_subcircuit=True)
    name = pathlib.Path(source).stem
    if not re.search(rf"^\.subckt {re.escape(name)}\s", text, re.M):
        raise schematic.SchematicError(f"the netlist of {source} holds no .subckt {name}")
    return pathlib.Path(folder) / f"{name}.spice"


def write_bench(kit, source, folder, library):
    # Netlist a testbench as a plain deck
    text = schematic.simulation_netlist(kit, source, folder, library=library)
    output = pathlib.Path(folder) / f"{pathlib.Path(source).stem}.spice"
    output.write_text(bench_deck(text, source))
    return output


def main(argv=None):
    parser = arguments.Parser(prog="cinch_tone.cells.netlist",
                              description="netlist written cells or testbenches for simulation, keeping each "
                                          "device's mult and junction sizes")
    parser.add_argument("kit")
    parser.add_argument("schematic", nargs="+", help="cells, or testbenches with --bench")
    parser.add_argument("--folder", required=True, help="where the netlists go")
    parser.add_argument("--bench", metavar="LIBRARY",
                        help="netlist testbenches, finding the cells' symbols in LIBRARY")
    args = parser.parse_args(argv)
    try:
        for source in args.schematic:
            if args.bench is None:
                output = write_cell(args.kit, source, args.folder)
            else:
                output = write_bench(args.kit, source, args.folder, args.bench)
            print(f"netlist: wrote {output}")
    except schematic.SchematicError as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
