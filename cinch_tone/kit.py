# Process kits
NAMES = ("sky130", "sg13g2")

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
    },
}


def check(name, error_class):
    if name is None:
        raise error_class(f"no kit is given; the kits are {', '.join(NAMES)}")
    if not isinstance(name, str) or name not in NAMES:
        raise error_class(f"unknown kit {name!r}; the kits are {', '.join(NAMES)}")
    return name


def title(name):
    return FACTS[name]["title"]
