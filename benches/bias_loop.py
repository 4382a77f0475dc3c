#!/usr/bin/env python3
# Bias loop gain bench
import os
import pathlib
import subprocess
import sys

# Import this checkout's package
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from cinch_tone import arguments
from cinch_tone.model import loop

TOP = "tonegen"
BIAS = "bias"
AMPLIFIER = "xmamp"
AMPLIFIER_GATE = "a"
FLAT_GATE = "xbias_a"


class BenchError(ValueError):
    pass


def joined_lines(text):
    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_spans(lines):
    # Find each subcircuit's first and last line
    spans = {}
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            start = (words[1].lower(), index)
        elif words and words[0].lower() == ".ends" and start is not None:
            if start[0] in spans:
                raise BenchError(f"the netlist defines {start[0]} twice")
            spans[start[0]] = (start[1], index)
            start = None
    return spans


def mos_gate_lines(lines, span, gate):
    # Find transistor instances whose gate is a net
    found = []
    for index in range(span[0] + 1, span[1]):
        words = lines[index].split()
        if len(words) > 5 and words[0][0] in "xXmM" and words[2].lower() == gate:
            if "nfet" in words[5].lower() or "nmos" in words[5].lower():
                found.append(index)
    return found


def opened(text):
    # Open the loop at the amplifier's gate, with both sides as ports of the top cell
    # The schematic netlist keeps the bias as a subcircuit, whose amplifier is XMAMP; the extracted
    # netlist is flat, and the amplifier is the one NMOS whose gate is the bias's net A.
    lines = joined_lines(text)
    spans = subcircuit_spans(lines)
    if TOP not in spans:
        raise BenchError(f"the netlist holds no .subckt {TOP}")
    if BIAS in spans:
        start, end = spans[BIAS]
        amplifier = [index for index in range(start + 1, end)
                     if lines[index].split() and lines[index].split()[0].lower() == AMPLIFIER]
        if len(amplifier) != 1:
            raise BenchError(f"the {BIAS} subcircuit holds {len(amplifier)} instances {AMPLIFIER}, not one")
        words = lines[amplifier[0]].split()
        if words[2].lower() != AMPLIFIER_GATE:
            raise BenchError(f"{words[0]} has its gate on {words[2]}, not on net {AMPLIFIER_GATE.upper()}")
        words[2] = "loop_b"
        lines[amplifier[0]] = " ".join(words)
        lines[start] += f" {AMPLIFIER_GATE} loop_b"
        top_start, top_end = spans[TOP]
        instances = [index for index in range(top_start + 1, top_end)
                     if lines[index].split() and lines[index].split()[-1].lower() == BIAS]
        if len(instances) != 1:
            raise BenchError(f"{TOP} holds {len(instances)} instances of {BIAS}, not one")
        words = lines[instances[0]].split()
        lines[instances[0]] = " ".join(words[:-1] + ["loop_a", "loop_b", words[-1]])
        lines[top_start] += " loop_a loop_b"
    else:
        top_start, top_end = spans[TOP]
        amplifier = mos_gate_lines(lines, spans[TOP], FLAT_GATE)
        if len(amplifier) != 1:
            raise BenchError(f"{TOP} holds {len(amplifier)} NMOS with the gate on {FLAT_GATE}, not one")
        words = lines[amplifier[0]].split()
        words[2] = "loop_b"
        lines[amplifier[0]] = " ".join(words)
        lines[top_start] += f" {FLAT_GATE} loop_b"
    return "\n".join(lines) + "\n"


def deck(header, vdd):
    # Hold the clock low and EN low, so every switch gate stays put
    return "\n".join([
        "* bias loop gain at the amplifier's gate, by double injection",
        f".include {header}",
        ".include opened.spice",
        f"vvdd vdd 0 {vdd}",
        "vclk clk 0 0",
        "ven en 0 0",
        "cloadp outp 0 1p",
        "cloadn outn 0 1p",
        f"xdut vdd clk en 0 outp outn loop_a loop_b {TOP}",
        *loop.probe_lines(),
        ".control",
        "set num_threads=1",
        *loop.control_lines(),
        "rusage",
        ".endc",
        ".end",
    ]) + "\n"


def run(folder, header, netlist, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "opened.spice").write_text(opened(pathlib.Path(netlist).read_text()))
    (folder / "loop.sp").write_text(deck(header, vdd))
    with (folder / "loop.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = (folder / "loop.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {folder} ({errors[0].strip() if errors else done.returncode}); "
                         "see loop.log there")
    return loop.folder_margins(folder)


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    parser = arguments.Parser(prog="benches/bias_loop.py", prefix="bias_loop",
                              description="Print the bias loop's gain and phase margins, opened at the "
                                          "amplifier's gate, as name = value.")
    parser.add_argument("--read", metavar="FOLDER", help="read the two runs of FOLDER without simulating")
    args = parser.parse_args(argv)
    try:
        if args.read is not None:
            result = loop.folder_margins(args.read)
        else:
            missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                       if not environment.get(name)]
            if missing:
                raise BenchError(f"set {', '.join(missing)}, as signoff does for a command bench")
            result = run(pathlib.Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"],
                         environment["SIGNOFF_NETLIST"], environment["SIGNOFF_VDD"])
    except (BenchError, loop.LoopError, OSError) as error:
        print(f"bias_loop: error: {error}", file=sys.stderr)
        return 1
    if result.gain_margin_at_end:
        print("bias_loop: the phase never reaches -180 degrees, so the gain margin is read at the sweep's end",
              file=sys.stderr)
    for name, value in result.named().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
