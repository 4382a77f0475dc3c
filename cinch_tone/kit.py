# Process kits
NAMES = ("sky130", "sg13g2")

# List each kit's smallest devices
# Transistor and resistor sizes follow the design rules (SKY130 diff/tap.2, poly.1a, P+ poly.1a; SG13G2 Act.a,
# Gat.a, Rppd.a, Rppd.e). The MiM rules allow 1 um (capm.1) and 1.14 um (MIM.a), but Magic's capacitor
# generators refuse a side under 2 um on both kits, so the capacitor takes theirs.
FACTS = {
    "sky130": {
        "title": "SKY130",
        "directory": "sky130A",
        "supply": 1.8,
        "scale": "",
        "spiceinit": "libs.tech/ngspice/spinit",
        "nmos": "sky130_fd_pr__nfet_01v8",
        "pmos": "sky130_fd_pr__pfet_01v8",
        "resistor": "sky130_fd_pr__res_high_po",
        "capacitor": "sky130_fd_pr__cap_mim_m3_1",
        "probe": {"prefix": "m", "current": "id", "vdsat": "vdsat"},
        "minimum_um": {"transistor": {"width": 0.42, "length": 0.15},
                       "resistor": {"width": 0.35, "length": 0.5},
                       "capacitor": {"width": 2.0, "length": 2.0}},
    },
    "sg13g2": {
        "title": "IHP SG13G2",
        "directory": "ihp-sg13g2",
        "supply": 1.2,
        "scale": "u",
        "spiceinit": "libs.tech/ngspice/.spiceinit",
        "nmos": "sg13_lv_nmos",
        "pmos": "sg13_lv_pmos",
        "resistor": "rppd",
        "capacitor": "cap_cmim",
        "probe": {"prefix": "n", "current": "ids", "vdsat": "vdss"},
        "minimum_um": {"transistor": {"width": 0.15, "length": 0.13},
                       "resistor": {"width": 0.5, "length": 0.5},
                       "capacitor": {"width": 2.0, "length": 2.0}},
    },
}


def check(name, error_class):
    if name is None:
        raise error_class(f"no kit is given; the kits are {', '.join(NAMES)}")
    if not isinstance(name, str) or name not in NAMES:
        raise error_class(f"unknown kit {name!r}; the kits are {', '.join(NAMES)}")
    return name


def probe_name(name, path, polarity):
    # Name a transistor's inner device for @ probes
    # path is the dotted instance path, xb.xmamp for instance; the kits' subcircuits hold one device each.
    prefix = FACTS[name]["probe"]["prefix"]
    return f"{prefix}.{path}.{prefix}{FACTS[name][polarity]}"


def title(name):
    return FACTS[name]["title"]


def minimum_um(name, kind, dimension):
    return FACTS[name]["minimum_um"][kind][dimension]
