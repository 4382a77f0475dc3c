# cinch-tone command line
import argparse
import importlib
import math
import os
import sys

from cinch_tone import arguments
from cinch_tone.model import weights as weights_module
from cinch_tone.table import print_table

COMMANDS = {
    "weights": "exact weights, integer allocation and residual harmonics",
    "predict": "harmonics from duty-cycle, phase and weight errors (cinch_tone.model.spectrum)",
    "placement": "common-centroid map of the unit array (cinch_tone.cells.placement)",
    "write": "write design sizes into the cells' schematics (cinch_tone.cells.schematic)",
    "pelgrom": "fit mismatch coefficients from ngspice Monte Carlo (cinch_tone.kits.pelgrom)",
    "corners": "characterise loads, capacitors and bias at the specification's corners (cinch_tone.kits.corners)",
    "yield": "predict SFDR and THD yield by Monte Carlo on the spectrum model (cinch_tone.sizing.yield_model)",
    "size": "size unit sources, bias, retiming flops and RC ladder against the design targets (cinch_tone.sizing.size)",
}

DISPATCH = {
    "predict": "cinch_tone.model.spectrum",
    "placement": "cinch_tone.cells.placement",
    "write": "cinch_tone.cells.schematic",
    "pelgrom": "cinch_tone.kits.pelgrom",
    "corners": "cinch_tone.kits.corners",
    "yield": "cinch_tone.sizing.yield_model",
    "size": "cinch_tone.sizing.size",
}


def harmonic_list(text):
    parts = [part.strip() for part in text.split(",")] if text.strip() else []
    if not all(part.lstrip("-").isdigit() for part in parts):
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of harmonic numbers, e.g. 3,5,7")
    return [int(part) for part in parts]


def progress(text):
    print(text, flush=True)


def dbc(value):
    if value == -math.inf:
        return "cancelled"
    return f"{value:.1f}"


def run_weights(argv):
    parser = arguments.Parser(prog="cinch-tone weights",
                                     description="exact harmonic-cancelling weights and their integer allocation")
    parser.add_argument("--grid", type=int, required=True, help="N of the T/N time grid (even, N/2 counter stages)")
    parser.add_argument("--cancel", type=harmonic_list, required=True, help="odd harmonics to cancel, e.g. 3,5,7")
    parser.add_argument("--units", type=int, required=True, help="total number of unit sources")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code

    try:
        # Derive the exact weights
        progress(f"weights: cancelling {', '.join(map(str, args.cancel)) or 'nothing'} on a T/{args.grid} grid")
        result = weights_module.solve(args.grid, args.cancel)
        progress(f"weights: phases 1 to {len(result.values)}, each a 50% square wave delayed by k T/{args.grid}")
        progress(f"weights: the ideal weights cancel {', '.join(map(str, result.cancelled))}")
        if result.added:
            progress(f"weights: {', '.join(map(str, result.added))} cancelled beyond the request "
                     f"(images through the grid or spare freedom)")
        print_table(["phase", "delay", "exact weight", "weight"],
                    [[k, f"{k} T/{args.grid}", str(exact), f"{value:.6f}"]
                     for k, exact, value in zip(result.phases, result.exact, result.values)])
        if len(result.values) % 2:
            alpha, shifts = weights_module.centred_form(result)
            terms = [f"alpha_0 = {alpha[0]}"] + [f"alpha_{i} = {a} at +/- {shift} rad"
                                                 for i, (a, shift) in enumerate(zip(alpha[1:], shifts), start=1)]
            progress(f"weights: as equation 3.2 of {weights_module.CENTRED_FORM_SOURCE}: " + ", ".join(terms))

        # Round to integer units
        progress(f"weights: searching allocations of {args.units} units near the ideal ratio")
        allocation = weights_module.allocate(result, args.units)
        progress(f"weights: {allocation.candidates} candidates, picked {weights_module.label(allocation.groups)} "
                 f"for the lowest worst residual of {', '.join(map(str, result.cancelled))}")
        rows = [("cinch-tone", allocation)]

        # Add the reference split
        if args.grid == weights_module.REFERENCE_GRID:
            progress(f"weights: reference split from {weights_module.REFERENCE_TITLE}, for comparison only")
            rows = weights_module.compare_with_reference(args.units, result.requested)
        else:
            progress(f"weights: the reference split of {weights_module.REFERENCE_TITLE} is on a "
                     f"T/{weights_module.REFERENCE_GRID} grid; no comparison on T/{args.grid}")
        harmonics = list(allocation.residuals)
        print_table(["allocation", "source", "units"] + [f"HD{n} dBc" for n in harmonics],
                    [[weights_module.label(entry.groups),
                      "reference" if source == weights_module.REFERENCE_TITLE else source, entry.units]
                     + [dbc(entry.residuals[n]) for n in harmonics] for source, entry in rows])
    except weights_module.WeightsError as error:
        print(f"weights: error: {error}", file=sys.stderr)
        return 1
    progress("weights: done")
    return 0


def dispatch(command, argv):
    name = DISPATCH[command]

    # Load the step's module
    try:
        module = importlib.import_module(name)
    except ImportError as error:
        print(f"{command}: error: {name} cannot be loaded ({error}); this subcommand is not available",
              file=sys.stderr)
        return 1
    entry = getattr(module, "main", None)
    if not callable(entry):
        print(f"{command}: error: {name} has no main function; this subcommand is not available", file=sys.stderr)
        return 1

    # Run it and pass on its status
    try:
        status = entry(argv)
    except SystemExit as stop:
        status = stop.code
    if status is None:
        return 0
    if isinstance(status, str):
        print(f"{command}: error: {status}", file=sys.stderr)
        return 1
    if isinstance(status, int) and not isinstance(status, bool):
        return status
    print(f"{command}: error: {name}.main returned {status!r}, not an exit status", file=sys.stderr)
    return 1


def usage(stream):
    print("usage: cinch-tone <subcommand> [options]", file=stream)
    for command, text in COMMANDS.items():
        print(f"  {command:10} {text}", file=stream)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv:
        print(f"cinch-tone: error: no subcommand given; the subcommands are {', '.join(COMMANDS)} (see --help)",
              file=sys.stderr)
        return 2
    command, rest = argv[0], argv[1:]
    if command in ("-h", "--help"):
        usage(sys.stdout)
        return 0
    if command == "weights":
        return run_weights(rest)
    if command in DISPATCH:
        return dispatch(command, rest)
    print(f"cinch-tone: error: unknown subcommand {command!r}; the subcommands are {', '.join(COMMANDS)} "
          f"(see --help)", file=sys.stderr)
    return 2


def run():
    # Stop quietly when a reader such as head closes the pipe early
    try:
        status = main()
        sys.stdout.flush()
    except BrokenPipeError:
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(run())
