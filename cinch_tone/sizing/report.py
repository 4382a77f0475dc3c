# Sizing report and design file
import numpy as np

from cinch_tone.cells import logic
from cinch_tone.kits.corners import CORNER_NAMES, LOW_SUPPLY
from cinch_tone.model import fft, weights
from cinch_tone.sizing.bias import BIAS_LENGTH_UM
from cinch_tone.sizing.device_law import crossover_text
from cinch_tone.sizing.ladder import C1_EXTRACTED_PF, C2_EXTRACTED_PF, LOAD_PF, low_rc_corner
from cinch_tone.sizing.mismatch import FLOPS, LEVEL, SAMPLES, SEED
from cinch_tone.sizing.targets import HEADROOM_MARGIN_V, PERCENTILE, progress
from cinch_tone.sizing.unit_source import DUMMY_RING, UNIT_NF
from cinch_tone.table import print_table

RESIDUE_DBC = -200.0


def harmonic_text(value):
    # Write a cancelled harmonic as the floor
    # Under -200 dBc a figure is rounding residue of an exact cancellation and moves with the arithmetic.
    return number(fft.FLOOR_DBC if value <= RESIDUE_DBC else value, 4)


def report(sized, kit_table, specification, targets):
    table = kit_table["corner"]
    output_filter, bias, unit = sized.output_filter, sized.bias, sized.unit
    tt = table["tt"]

    # Print the sizes
    progress("sizes")
    rows = [["allocation", weights.label(sized.allocation), f"{sum(sized.allocation)} units"],
            ["unit source", f"W {unit.width:g} um L {unit.length:g} um nf {UNIT_NF}",
             f"{bias.unit_currents['tt'] * 1e6:.4f} uA at tt, gm/I {unit.gm_over_i:.2f} 1/V, "
             f"sigma(dI/I) {unit.sigma_pct:.3f}% (limit {sized.sigma_limit:.3f}%)"],
            ["switch pairs", f"W {' / '.join(f'{width:g}' for width in sized.switch_widths)} um L {sized.switch[1]:g} um",
             "each group's width in proportion to its units"],
            ["bias NMOS", f"W {bias.width:g} um L {BIAS_LENGTH_UM:g} um",
             f"{bias.currents['tt'] * 1e6:.3f} uA at tt ({bias.currents['tt'] / bias.width * 1e6:.2f} uA/um, "
             f"crossover {crossover_text(kit_table['run'], table, bias.width)}), VGS {bias.vgs['tt']:.3f} V, "
             f"mirror ratio 1/{bias.units}"],
            ["bias loop", f"amplifier W {sized.bias_keys['amplifier_w_um']:g} L {sized.bias_keys['amplifier_l_um']:g} um, "
                          f"PMOS mirror W {sized.bias_keys['mirror_w_um']:g} L {sized.bias_keys['mirror_l_um']:g} um",
             f"replica switch W {sized.bias_keys['replica_w_um']:g} L {sized.bias_keys['replica_l_um']:g} um, "
             f"shifter {sized.bias_keys['shifter_fingers']} x W {sized.bias_keys['shifter_w_um']:g} "
             f"L {sized.bias_keys['shifter_l_um']:g} um"],
            ["R_bias", f"{bias.resistor.ohm(tt):.0f} ohm", resistor_text(bias.resistor)],
            ["R1", f"{output_filter.r1.ohm(tt):.1f} ohm",
             resistor_text(output_filter.r1) + f", sigma(dR/R) {sized.load_sigma_pct:.3f}%"],
            ["R2", f"{output_filter.r2.ohm(tt):.0f} ohm", resistor_text(output_filter.r2)],
            ["C1d", f"{output_filter.c1d.farad(tt) * 1e12:.3f} pF", capacitor_text(output_filter.c1d)],
            ["C1s, C2s, C2d", " / ".join(f"{part.farad(tt) * 1e12:g}" for part in
                                         (output_filter.c1s, output_filter.c2s, output_filter.c2d)) + " pF",
             f"the {LOAD_PF:g} pF load forms C2"],
            ["extracted allowance", f"C1 {C1_EXTRACTED_PF:g} pF, C2 {C2_EXTRACTED_PF:g} pF", ""],
            ["flop", flop_text(sized),
             f"edge sigma {sized.edge_sigma_ps:.2f} ps from {sized.flop_run['samples']} Monte Carlo samples at "
             f"{sized.flop_run['vdd']:g} V (estimate {sized.edge_estimate_ps:.2f} ps), tolerated "
             f"{sized.tolerated_ps:.1f} ps"]]
    print_table(["part", "size", "note"], rows)

    # Print corners beside limits
    progress("corners")
    rows = []
    for name in CORNER_NAMES:
        values = sized.corners[name]
        result = values["result"]
        rows.append([name, f"{values['vdd']:g}", f"{values['temp']:g}", f"{result.hd(9):.2f}", f"{result.thd_db:.2f}",
                     f"{result.amplitude_vpp:.4f}", f"{values['supply'] * 1e3:.4f}"])
    low_corner = low_rc_corner({name: values["ladder"] for name, values in sized.corners.items()})
    rows.append(["target", "", "", f"<= {targets.hd9_dbc:g} at {low_corner}", "",
                 f"+/-{targets.spread_db:g} dB of tt", f"<= {targets.supply_ma:g} at ff_cold"])
    low, high = specification["amplitude"]
    rows.append(["specification", "", "", "", f"<= {specification['thd_max_db']:g}", f"{low:g} to {high:g}",
                 f"<= {specification['supply_max_ma']:g}"])
    print_table(["corner", "vdd V", "temp C", "HD9 dBc", "THD dB", "amplitude Vpp", "supply mA"], rows)

    # Print the operating point
    progress("operating point of the adder and its reference")
    rows = [[name, *(f"{value:+.3f}" for value in sized.operating[name]["group_mv_pct"]),
             f"{sized.operating[name]['supply'] * 1e6:.2f}"] for name in CORNER_NAMES]
    print_table(["corner"] + [f"group {index} %" for index in range(1, len(sized.allocation) + 1)]
                + ["analog supply uA"], rows)

    # Print the headroom
    progress("headroom")
    rows = [[name, f"{values['node']:.3f}", f"{values['source']:.3f}", f"{values['switch_saturation']:.3f}",
             f"{values['switch_margin']:.3f}", f"{values['unit_saturation']:.3f}", f"{values['unit_margin']:.3f}"]
            for name, values in sized.headroom.items()]
    for row, name in zip(rows, sized.headroom):
        row += [f"{bias.loop[name]:.3f}", f"{sized.operating[name]['reference_margin']:.3f}"]
    print_table(["corner", "lowest load node V", "switch source V", "switch Vdsat V", "switch margin V",
                 "unit Vdsat V", "unit margin V", "bias loop margin V", "reference margin V"], rows)
    short = [f"{instance} at {name} ({margin:.3f} V)" for name in CORNER_NAMES if name != "tt"
             for instance, margin in sized.operating[name]["device_margins"].items() if margin < HEADROOM_MARGIN_V]
    if short:
        progress("drawn bias cell below the headroom margin of "
                 f"{HEADROOM_MARGIN_V * 1e3:.0f} mV: " + ", ".join(short))

    # Print the yield
    progress(f"yield at {LOW_SUPPLY}, VDD {specification['yield_vdd']:g} V, {SAMPLES} samples, seed {SEED}")
    result = sized.yield_result
    shares = result.shares()
    specification_share = result.shares(sfdr_min_dbc=specification["yield_sfdr_dbc"])["sfdr"]
    rows = [[f"THD <= {targets.thd_max_db:g} dB and SFDR >= {targets.sfdr_min_dbc:g} dBc",
             f"{shares['both'].passed}/{shares['both'].samples}", f"{100 * shares['both'].share:.2f}",
             f"{100 * shares['both'].low:.2f} to {100 * shares['both'].high:.2f}", f">= {100 * targets.yield_share:g}"],
            [f"SFDR >= {specification['yield_sfdr_dbc']:g} dBc",
             f"{specification_share.passed}/{specification_share.samples}", f"{100 * specification_share.share:.2f}",
             f"{100 * specification_share.low:.2f} to {100 * specification_share.high:.2f}",
             f">= {100 * specification['yield_min']:g} (specification)"]]
    print_table(["criterion", "passed", "yield %", f"{100 * LEVEL:g}% interval %", "limit %"], rows)
    rows = [[f"HD{n}", f"{sized.screen.percentile(n):.2f}", f"{float(np.percentile(result.hd(n), PERCENTILE)):.2f}",
             f"<= {targets.mismatch_dbc if n % 2 else targets.even_dbc:g}"] for n in range(2, 9)]
    low_corner = low_rc_corner({name: values["ladder"] for name, values in sized.corners.items()})
    print_table(["harmonic", f"{low_corner}, {PERCENTILE}% of samples, dBc",
                 f"{LOW_SUPPLY}, {PERCENTILE}% of samples, dBc", "target"], rows)

    # Print the area
    progress("area")
    rows = [[name, f"{value:.0f}"] for name, value in sized.area.items()]
    total = sum(sized.area.values())
    rows.append(["total", f"{total:.0f}"])
    rows.append(["target", f"<= {targets.area_mm2 * 1e6:.0f}"])
    rows.append(["specification", f"<= {specification['area_max_um2']:.0f}"])
    print_table(["part", "um2"], rows)


def resistor_text(resistor):
    return (f"W {resistor.width:g} um, {resistor.segments} x {resistor.segment:g} um "
            f"({resistor.length:.2f} um)")


def capacitor_text(capacitor):
    return f"{capacitor.count} x {capacitor.side:g} x {capacitor.side:g} um"


def flop_sizes(sized):
    return FLOPS[sized.kit_name]["nmos_min"], FLOPS[sized.kit_name]["pmos_min"]


def flop_text(sized):
    nmos, pmos = flop_sizes(sized)
    return f"NMOS {nmos[0]:g}/{nmos[1]:g} um, PMOS {pmos[0]:g}/{pmos[1]:g} um"


def logic_design(sized):
    # Gather what the digital sizes follow
    nmos, pmos = flop_sizes(sized)
    return {"kit": sized.kit_name, "flop": {"nmos_w_um": nmos[0], "nmos_l_um": nmos[1], "pmos_w_um": pmos[0], "pmos_l_um": pmos[1]},
            "adder": {"allocation": list(sized.allocation), "switch_w_um": list(sized.switch_widths),
                      "switch_l_um": sized.switch[1]}}


def number(value, digits=6):
    return f"{value:.{digits}g}"


def design_text(sized, kit_table, command, specification, targets):
    table = kit_table["corner"]
    tt = table["tt"]
    output_filter, bias, unit = sized.output_filter, sized.bias, sized.unit
    nmos, pmos = flop_sizes(sized)
    result = sized.yield_result
    shares = result.shares()
    specification_share = result.shares(sfdr_min_dbc=specification["yield_sfdr_dbc"])["sfdr"]
    low_corner = low_rc_corner({name: values["ladder"] for name, values in sized.corners.items()})
    lines = [f"# Written by {command}", f'kit = "{sized.kit_name}"', "",
             "[run]", f'command = "{command}"', f'corners = "{kit_table["run"]["command"]}"',
             f"samples = {SAMPLES}", f"seed = {SEED}",
             f"hd9_target_dbc = {number(targets.hd9_dbc)}", f"area_target_mm2 = {number(targets.area_mm2)}",
             "", "[adder]",
             f"allocation = [{', '.join(str(count) for count in sized.allocation)}]",
             f"unit_w_um = {unit.width:g}", f"unit_l_um = {unit.length:g}",
             f"unit_current_ua = {number(bias.unit_currents['tt'] * 1e6)}",
             f"unit_gm_over_i_per_v = {number(unit.gm_over_i, 4)}",
             f"unit_sigma_pct = {number(unit.sigma_pct, 4)}",
             f"unit_sigma_limit_pct = {number(sized.sigma_limit, 4)}",
             f"group_mv_pct = [{', '.join(number(value, 4) for value in sized.operating['tt']['group_mv_pct'])}]",
             f"switch_w_um = [{', '.join(f'{width:g}' for width in sized.switch_widths)}]", f"switch_l_um = {sized.switch[1]:g}",
             f"dummy_ring = {DUMMY_RING}",
             "", "[bias]",
             f"device_w_um = {bias.width:g}", f"device_l_um = {BIAS_LENGTH_UM:g}",
             f"current_ua = {number(bias.currents['tt'] * 1e6)}", f"vgs_v = {number(bias.vgs['tt'], 4)}",
             f"mirror_ratio = {number(bias.ratio)}", f"reference_units = {bias.units}",
             f'crossover = "{crossover_text(kit_table["run"], table, bias.width)}"',
             f"r_bias_ohm = {number(bias.resistor.ohm(tt))}", f"r_bias_w_um = {bias.resistor.width:g}",
             f"r_bias_segment_l_um = {bias.resistor.segment:g}", f"r_bias_segments = {bias.resistor.segments}",
             *(f"{key} = {value:g}" for key, value in sized.bias_keys.items()),
             "", "[filter]",
             f"r1_ohm = {number(output_filter.r1.ohm(tt))}", f"r2_ohm = {number(output_filter.r2.ohm(tt))}",
             f"c1s_pf = {number(output_filter.c1s.farad(tt) * 1e12)}",
             f"c1d_pf = {number(output_filter.c1d.farad(tt) * 1e12)}",
             f"c2s_pf = {number(output_filter.c2s.farad(tt) * 1e12)}",
             f"c2d_pf = {number(output_filter.c2d.farad(tt) * 1e12)}",
             f"cl_pf = {number(LOAD_PF)}", f"c1_extracted_pf = {number(C1_EXTRACTED_PF)}",
             f"c2_extracted_pf = {number(C2_EXTRACTED_PF)}",
             f"r1_w_um = {output_filter.r1.width:g}", f"r1_l_um = {number(output_filter.r1.length)}",
             f"r1_segment_l_um = {output_filter.r1.segment:g}", f"r1_segments = {output_filter.r1.segments}",
             f"r2_w_um = {output_filter.r2.width:g}", f"r2_l_um = {number(output_filter.r2.length)}",
             f"r2_segment_l_um = {output_filter.r2.segment:g}", f"r2_segments = {output_filter.r2.segments}",
             f"r1_body_ff = {number(output_filter.r1.body(tt) * 1e15, 5)}",
             f"r2_body_ff = {number(output_filter.r2.body(tt) * 1e15, 5)}",
             f"c1d_side_um = {output_filter.c1d.side:g}", f"c1d_count = {output_filter.c1d.count}",
             f"load_sigma_pct = {number(sized.load_sigma_pct, 4)}",
             "", "[flop]",
             f"nmos_w_um = {nmos[0]:g}", f"nmos_l_um = {nmos[1]:g}", f"pmos_w_um = {pmos[0]:g}",
             f"pmos_l_um = {pmos[1]:g}", f"edge_sigma_ps = {number(sized.edge_sigma_ps, 4)}",
             f"edge_estimate_ps = {number(sized.edge_estimate_ps, 4)}",
             f"tolerated_edge_sigma_ps = {number(sized.tolerated_ps, 4)}", ""]
    for section, values in logic.derived_sizes(logic_design(sized)).items():
        lines += [f"[{section}]"] + [f"{key} = {value:g}" for key, value in values.items()] + [""]
    lines += [
             "[prediction]", f'low_rc_corner = "{low_corner}"',
             f"yield_share = {number(shares['both'].share, 4)}",
             f"yield_interval = [{number(shares['both'].low, 4)}, {number(shares['both'].high, 4)}]",
             f"spec_yield_share = {number(specification_share.share, 4)}",
             f"spec_yield_interval = [{number(specification_share.low, 4)}, {number(specification_share.high, 4)}]",
             f"area_um2 = {number(sum(sized.area.values()), 5)}"]
    for harmonic in (3, 5, 7):
        lines.append(f"hd{harmonic}_p{PERCENTILE}_dbc = {number(sized.screen.percentile(harmonic), 4)}")
    for name in CORNER_NAMES:
        values = sized.corners[name]
        headroom = sized.headroom[name]
        lines += ["", f"[prediction.{name}]", f"vdd = {values['vdd']:g}", f"temp = {values['temp']:g}",
                  *(f"hd{harmonic}_dbc = {harmonic_text(values['result'].hd(harmonic))}" for harmonic in (3, 5, 7, 9)),
                  f"thd_db = {number(values['result'].thd_db, 4)}",
                  f"amplitude_vpp = {number(values['result'].amplitude_vpp, 4)}",
                  f"supply_ma = {number(values['supply'] * 1e3, 4)}",
                  f"unit_current_ua = {number(values['unit_current'] * 1e6, 5)}",
                  f"group_mv_pct = [{', '.join(number(value, 4) for value in sized.operating[name]['group_mv_pct'])}]",
                  f"bias_current_ua = {number(bias.currents[name] * 1e6, 5)}",
                  f"lowest_node_v = {number(headroom['node'], 4)}",
                  f"switch_margin_v = {number(headroom['switch_margin'], 3)}",
                  f"unit_margin_v = {number(headroom['unit_margin'], 3)}",
                  f"bias_loop_margin_v = {number(bias.loop[name], 3)}",
                  f"reference_margin_v = {number(sized.operating[name]['reference_margin'], 3)}"]
    for name in CORNER_NAMES:
        result = sized.corners[name]["schematic"]
        lines += ["", f"[prediction.{name}.schematic]"]
        lines += [f"hd{harmonic}_dbc = {harmonic_text(result.hd(harmonic))}" for harmonic in (3, 5, 7, 9)]
        lines += [f"thd_db = {number(result.thd_db, 4)}",
                  f"amplitude_vpp = {number(result.amplitude_vpp, 4)}"]
    return "\n".join(lines) + "\n"
