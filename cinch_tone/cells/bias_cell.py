# Bias cell topology
from cinch_tone import design as design_file
from cinch_tone import kit as kits
from cinch_tone.design import SizingError
from cinch_tone.kits import ngspice

# Set the drawn cell
# The SKY130 level shifter runs at the kit's shortest L because its short-channel threshold is about
# 80 mV below that of a long device, which the reference branch needs at 1.62 V. Its threshold sets no
# current.
SHIFTER_LENGTH_UM = {"sky130": kits.minimum_um("sky130", "transistor", "length"), "sg13g2": 4.0}

# Keep the start-up pull-down below the loop current
# A pull-down on G much stronger than the loop current drives X past its operating point, and the
# Miller capacitor then drags node A down with the falling X until the loop latches off, so the
# start-up fires again. The pull-down is therefore held below the loop current at every corner, and
# the sense device and the weak load put the threshold on X 150 to 230 mV under the operating point.
# It is 0.48 um wide, not 0.5, because with the kit's own ngspice set-up the 0.5 um pull-down
# latched the loop off once at ff_cold after a 0.2 us ramp, which delayed its settling to 1.58 us.
# At 0.46 um the loop current at ss and -40 C was still 1.1% off 1.3 us after a 0.2 us ramp.

# Hold node A against VSS at high frequency
# Above the Miller zero the loop gain stays flat near 0 dB, because MP1 feeds A directly while the
# path through X and MBIAS falls off, and it crosses -180 degrees there. CAMP pulls that plateau down,
# and the larger CMILLER takes back the phase margin. CAMP goes to VSS, where MAMP's source is, because
# to VDD it let VDD through to the loop current. MSTART4 lifts A while the start-up is on, since the
# loop current alone would take microseconds to charge it.
CELL_PARTS = {
    "amplifier_w_um": 3.0, "amplifier_l_um": 8.0,
    "mirror_w_um": 32.0, "mirror_l_um": 1.0,
    "shifter_w_um": 20.0, "shifter_fingers": 4,
    "sink_units": 1,
    "miller_side_um": 30.0, "zero_w_um": 0.69, "zero_l_um": 76.0,
    "amplifier_cap_side_um": 27.2, "amplifier_cap_squares": 2, "hold_side_um": 20.0,
    "start_pull_w_um": 0.48, "start_pull_l_um": 20.0,
    "start_sense_w_um": 8.0, "start_sense_l_um": 1.0,
    "start_load_w_um": 0.5, "start_load_l_um": 20.0,
    "start_lift_w_um": 4.0, "start_lift_l_um": 1.0,
}

# Raise DTOP on SG13G2
# Its units hold VBIAS near 0.37 V, so a wide short shifter leaves DTOP near 0.6 V and the replica in
# triode. Narrow 4 um fingers lift DTOP to about 0.85 V, which keeps MP3 and the replica 50 mV from
# triode at tt_low and ss_hot. Because DTOP does not follow the supply, the replica still enters triode
# at ff_cold, where the supply is 1.32 V. Four fingers on four sink units keep that density at four
# times the current, because one finger left VBIAS soft enough for the tails' kicks to lift HD3 of the
# extracted adder by 4.5 dB.
# Size CAMP on SG13G2 for its start-up
# At 1.08 V and 125 C the start-up node only reaches about half the supply, so MSTART4 lifts A to
# 0.3 V of its 0.47 V, and the loop charges CAMP the rest of the way. Squares of 31.6 um kept 11.6 dB
# of gain margin but left the loop current 16% off 1.3 us after a 0.2 us ramp at ss_hot, so CAMP takes
# 24 um squares and a wider lift, which settle within 0.6% and keep 8 dB at ff_cold. The zero resistor
# is twice as long, because at 76 um the gain margin stayed near 7.4 dB with CAMP in place.
KIT_PARTS = {"sg13g2": {"shifter_w_um": 0.5, "shifter_fingers": 4, "sink_units": 4, "zero_l_um": 150.0,
                        "amplifier_cap_side_um": 24.0, "start_lift_w_um": 8.0}}


def cell_parts(kit_name):
    return dict(CELL_PARTS, **KIT_PARTS.get(kit_name, {}))


# Map instances to size keys
# Each entry gives the design-file keys of W, L and the count (mult, MF or segments); the
# reference, the sink and the replica take the unit and switch sizes of [adder].
CELL_INSTANCES = {
    "MBIAS": {"W": "device_w_um", "L": "device_l_um", "mult": None},
    "RBIAS": {"W": "r_bias_w_um", "L": "r_bias_segment_l_um", "segments": "r_bias_segments"},
    "MAMP": {"W": "amplifier_w_um", "L": "amplifier_l_um", "mult": None},
    "MP0": {"W": "mirror_w_um", "L": "mirror_l_um", "mult": None},
    "MP1": {"W": "mirror_w_um", "L": "mirror_l_um", "mult": None},
    "MP2": {"W": "mirror_w_um", "L": "mirror_l_um", "mult": None},
    "MP3": {"W": "mirror_w_um", "L": "mirror_l_um", "mult": None},
    "MREP": {"W": "replica_w_um", "L": "replica_l_um", "mult": None},
    "MREF": {"W": "reference_w_um", "L": "reference_l_um", "mult": "reference_units"},
    "MSHIFT": {"W": "shifter_w_um", "L": "shifter_l_um", "mult": "shifter_fingers"},
    "MSINK": {"W": "reference_w_um", "L": "reference_l_um", "mult": "sink_units"},
    "CMILLER": {"W": "miller_side_um", "L": "miller_side_um", "MF": None},
    "RZERO": {"W": "zero_w_um", "L": "zero_l_um", "mult": None},
    "CHOLD": {"W": "hold_side_um", "L": "hold_side_um", "MF": None},
    "CAMP": {"W": "amplifier_cap_side_um", "L": "amplifier_cap_side_um", "MF": "amplifier_cap_squares"},
    "MSTART1": {"W": "start_pull_w_um", "L": "start_pull_l_um", "mult": None},
    "MSTART2": {"W": "start_sense_w_um", "L": "start_sense_l_um", "mult": None},
    "MSTART3": {"W": "start_load_w_um", "L": "start_load_l_um", "mult": None},
    "MSTART4": {"W": "start_lift_w_um", "L": "start_lift_l_um", "mult": None},
}

# Place each device and its nets
# Transistor nets are drain, gate, source and bulk; resistor nets are P, M and bulk; capacitor nets are top and bottom.
DEVICES = [
    ("MP0", "pfet", 0, -400, ("G", "G", "VDD", "VDD")),
    ("MP1", "pfet", 200, -400, ("A", "G", "VDD", "VDD")),
    ("MP2", "pfet", 400, -400, ("X", "G", "VDD", "VDD")),
    ("MP3", "pfet", 600, -400, ("DTOP", "G", "VDD", "VDD")),
    ("MAMP", "nfet", 0, -200, ("G", "A", "VSS", "VSS")),
    ("MBIAS", "nfet", 200, -200, ("A", "X", "VSS", "VSS")),
    ("RBIAS", "res", 400, -200, ("X", "VSS", "VSS")),
    ("CMILLER", "cap", 200, -20, ("A", "AZ")),
    ("CAMP", "cap", 0, -20, ("A", "VSS")),
    ("RZERO", "res", 400, -20, ("AZ", "X", "VSS")),
    ("MREP", "nfet", 600, -200, ("DTOP", "VDD", "TREF", "VSS")),
    ("MREF", "nfet", 600, -20, ("TREF", "VBIAS", "VSS", "VSS")),
    ("CHOLD", "cap", 800, -200, ("DTOP", "VSS")),
    ("MSHIFT", "nfet", 1000, -400, ("VDD", "DTOP", "VBIAS", "VSS")),
    ("MSINK", "nfet", 1000, -200, ("VBIAS", "VBIAS", "VSS", "VSS")),
    ("MSTART3", "pfet", 1200, -400, ("ST", "VSS", "VDD", "VDD")),
    ("MSTART2", "nfet", 1200, -200, ("ST", "X", "VSS", "VSS")),
    ("MSTART1", "nfet", 1400, -200, ("G", "ST", "VSS", "VSS")),
    ("MSTART4", "nfet", 1400, -400, ("VDD", "ST", "A", "VSS")),
]
PINS = {
    "nfet": ((20, -30, 1), (-20, 0, 0), (20, 30, 1), (20, 0, 1)),
    "pfet": ((20, 30, 1), (-20, 0, 0), (20, -30, 1), (20, 0, 1)),
    "res": ((0, -30, 1), (0, 30, 1), (-20, 0, 0)),
    "cap": ((0, -30, 1), (0, 30, 1)),
}

# Name each kit's symbols
# The SG13G2 resistor has no bulk pin; its body attribute names the net.
SYMBOLS = {
    "sky130": {"nfet": "sky130_fd_pr/nfet_01v8.sym", "pfet": "sky130_fd_pr/pfet_01v8.sym",
               "res": "sky130_fd_pr/res_high_po.sym", "cap": "sky130_fd_pr/cap_mim_m3_1.sym"},
    "sg13g2": {"nfet": "sg13g2_pr/sg13_lv_nmos.sym", "pfet": "sg13g2_pr/sg13_lv_pmos.sym",
               "res": "sg13g2_pr/rppd.sym", "cap": "sg13g2_pr/cap_cmim.sym"},
}
PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("opin", "VBIAS")]

# Group the devices for headroom
# The reference branch holds the reference units' drain at the switch tails' voltage.
LOOP_DEVICES = ("MBIAS", "MAMP", "MP0", "MP1", "MP2", "MP3", "MREP", "MREF", "MSHIFT", "MSINK")
REFERENCE_DEVICES = ("MP3", "MREP", "MREF", "MSHIFT", "MSINK")
START_DEVICES = ("MSTART1", "MSTART2", "MSTART3", "MSTART4")
PMOS = ("MP0", "MP1", "MP2", "MP3", "MSTART3")


def probe_name(kit_name, instance, cell="xb"):
    return kits.probe_name(kit_name, f"{cell}.x{instance.lower()}", "pmos" if instance in PMOS else "nmos")


def number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def transistor_text(name, kind, size, kit="sky130"):
    if kit == "sg13g2":
        model = "sg13_lv_nmos" if kind == "nfet" else "sg13_lv_pmos"
        return (f"name={name}\nl={number(size['L'])}u\nw={number(size['W'])}u\nng=1\nm={number(size['mult'])}\n"
                f"model={model}\nspiceprefix=X\n")
    model = "nfet_01v8" if kind == "nfet" else "pfet_01v8"
    return (f"name={name}\nL={number(size['L'])}\nW={number(size['W'])}\nnf=1\nmult={number(size['mult'])}\n"
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
            f"model={model}\nspiceprefix=X\n")


def resistor_text(label, size, body, kit="sky130"):
    if kit == "sg13g2":
        return (f"name={label}\nw={number(size['W'])}u\nl={number(size['L'])}u\nmodel=rppd\nbody={body}\n"
                "spiceprefix=X\nb=0\nm=1\n")
    return f"name={label}\nW={number(size['W'])}\nL={number(size['L'])}\nmodel=res_high_po\nspiceprefix=X\nmult=1\n"


def capacitor_text(name, size, kit="sky130"):
    if kit == "sg13g2":
        return (f"name={name}\nmodel=cap_cmim\nw={number(size['W'])}u\nl={number(size['L'])}u\nm={number(size['MF'])}\n"
                "spiceprefix=X\n")
    return (f"name={name}\nmodel=cap_mim_m3_1\nW={number(size['W'])}\nL={number(size['L'])}\nMF={number(size['MF'])}\n"
            "spiceprefix=X\n")


def resistor_nets(name, size, nets):
    # Chain the segments
    # A vector instance NAME[n-1:0] draws n segments in series, so the count lives in the name.
    if "segments" not in size:
        return name, nets
    segments = size["segments"]
    if segments == 1:
        return f"{name}[0:0]", nets
    inner = f"{name.lower()}[{segments - 2}:0]"
    return f"{name}[{segments - 1}:0]", (f"{nets[0]},{inner}", f"{inner},{nets[1]}", nets[2])


def schematic_text(sizes, kit="sky130"):
    kits.check(kit, SizingError)
    instances = instance_sizes(sizes)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Bias: VGS of MBIAS across RBIAS, mirrored into a reference held at the switch tails' voltage} "
             "-60 -560 0 0 0.4 0.4 {}",
             "T {Drawn by cinch_tone.cells.bias_cell.schematic_text from its device table; sizes by cinch-tone write} "
             "-60 -520 0 0 0.25 0.25 {}"]
    for name, kind, x, y, nets in DEVICES:
        size = instances[name]
        label = name
        pins = PINS[kind]
        if kind in ("nfet", "pfet"):
            body = transistor_text(name, kind, size, kit)
        elif kind == "res":
            label, nets = resistor_nets(name, size, nets)
            body = resistor_text(label, size, nets[2], kit)
            if kit == "sg13g2":
                pins = pins[:2]
        else:
            body = capacitor_text(name, size, kit)
        lines.append(f"C {{{SYMBOLS[kit][kind]}}} {x} {y} 0 0 {{{body}}}")
        for index, ((dx, dy, flip), net) in enumerate(zip(pins, nets), start=1):
            suffix = ("top", "bottom", "bulk")[index - 1] if kind == "res" else index
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{name}_{suffix} "
                         f"sig_type=std_logic lab={net}}}")
    for index, (kind, net) in enumerate(PORTS, start=1):
        lines.append(f"C {{{kind}.sym}} -200 {-500 + 20 * index} 0 0 {{name=p{index} lab={net}}}")
    return "\n".join(lines) + "\n"


def design_sizes(design_path):
    design = design_file.load(design_path)
    design_file.kit_name(design)
    for table in ("bias", "adder"):
        if not isinstance(design.get(table), dict):
            raise SizingError(f"{design_path} has no [{table}] table")
    return cell_sizes(design["bias"], design["adder"])


def spice_lines(kit, sizes):
    # Write the cell as a subcircuit for the sizing step's operating point
    instances = instance_sizes(sizes)
    models = {"nfet": kit["nmos"], "pfet": kit["pmos"], "res": kit["resistor"], "cap": kit["capacitor"]}
    sg13g2 = kit["name"] == "sg13g2"
    size = lambda value: ngspice.spice_size(kit, value)
    lines = [".subckt bias VDD VSS VBIAS"]
    for name, kind, _, _, nets in DEVICES:
        found = instances[name]
        drawn = f"w={size(found['W'])} l={size(found['L'])}"
        if kind in ("nfet", "pfet"):
            count = f"ng=1 m={found['mult']}" if sg13g2 else f"m={found['mult']}"
            lines.append(f"x{name} {' '.join(nets)} {models[kind]} {drawn} {count}")
        elif kind == "cap":
            count = f"m={found['MF']}" if sg13g2 else f"mf={found['MF']} m={found['MF']}"
            lines.append(f"x{name} {' '.join(nets)} {models[kind]} {drawn} {count}")
        elif "segments" in found:
            # Chain the segments
            ends = [nets[0]] + [f"{name.lower()}_{index}" for index in range(1, found["segments"])] + [nets[1]]
            for index in range(found["segments"]):
                extra = " b=0 m=1" if sg13g2 else ""
                lines.append(f"x{name}_{index} {ends[index]} {ends[index + 1]} {nets[2]} {models[kind]} {drawn}{extra}")
        else:
            count = f"b=0 m={found['mult']}" if sg13g2 else f"mult={found['mult']} m={found['mult']}"
            lines.append(f"x{name} {' '.join(nets)} {models[kind]} {drawn} {count}")
    return lines + [".ends"]


def cell_sizes(bias_values, adder):
    # Collect every size of the cell
    # bias_values is [bias] of a design file; the reference and the sink take the unit size of [adder].
    wanted = ["device_w_um", "device_l_um", "r_bias_w_um", "r_bias_segment_l_um", "r_bias_segments",
              "shifter_l_um", "replica_w_um", "replica_l_um"] + list(CELL_PARTS)
    try:
        units = int(bias_values["reference_units"])
        sizes = {key: bias_values[key] for key in wanted}
        sizes.update(reference_units=units, reference_w_um=float(adder["unit_w_um"]),
                     reference_l_um=float(adder["unit_l_um"]))
    except KeyError as error:
        raise SizingError(f"the bias cell needs {error.args[0]} from the design file") from None
    except (TypeError, ValueError):
        raise SizingError("the bias cell needs whole unit counts and numeric sizes in [bias] and [adder]") from None
    for key, value in sizes.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizingError(f"[bias] {key} = {value!r} is not a positive size or count")
    return sizes


def instance_sizes(sizes):
    # Resolve each instance's keys
    found = {}
    for name, keys in CELL_INSTANCES.items():
        found[name] = {attribute: (1 if key is None else sizes[key]) for attribute, key in keys.items()}
    return found
