# Command lines that must be refused
# {root} is the project, {tmp} the test's own folder and working folder, {file} a plain file in it.
# {design} is a copy of design/<kit>.toml, with the text pairs of replace swapped and then the lines of set
# replaced, keyed section.key or key. {nested} is TOML nested 200000 deep, {latin} a Latin-1 schematic,
# {dangling} a link to a missing file, and {long} a path with a 300-character name.
# A case with script runs python3 SCRIPT argv from the project in place of cinch-tone.
# {run} is a sign-off run folder tonegen_sky130 that tests/test_characterise.py builds; a case with run
# names the change that it makes there, runs python -m module argv, and is run by that test alone.
# Each refusal must print one line on stderr that holds message, exit non-zero and write nothing.

[[refused]]
name = "placement_unit_w_nan"
set = { "adder.unit_w_um" = "nan" }
argv = ["placement", "{design}", "--tcl", "{tmp}/params.tcl"]
message = "placement: error: [adder] unit_w_um = nan is not a positive size"

[[refused]]
name = "placement_unit_w_zero"
set = { "adder.unit_w_um" = "0" }
argv = ["placement", "{design}", "--tcl", "{tmp}/params.tcl"]
message = "placement: error: [adder] unit_w_um = 0.0 is not a positive size"

[[refused]]
name = "placement_unit_w_negative"
set = { "adder.unit_w_um" = "-1" }
argv = ["placement", "{design}", "--tcl", "{tmp}/params.tcl"]
message = "placement: error: [adder] unit_w_um = -1.0 is not a positive size"

[[refused]]
name = "placement_unit_l_nan"
set = { "adder.unit_l_um" = "nan" }
argv = ["placement", "{design}", "--tcl", "{tmp}/params.tcl"]
message = "placement: error: [adder] unit_l_um = nan is not a positive size"

[[refused]]
name = "placement_unit_l_zero"
set = { "adder.unit_l_um" = "0" }
argv = ["placement", "{design}", "--tcl", "{tmp}/params.tcl"]
message = "placement: error: [adder] unit_l_um = 0.0 is not a positive size"

[[refused]]
name = "placement_unit_l_negative"
set = { "adder.unit_l_um" = "-1" }
argv = ["placement", "{design}", "--tcl", "{tmp}/params.tcl"]
message = "placement: error: [adder] unit_l_um = -1.0 is not a positive size"

[[refused]]
name = "placement_into_missing_folder"
argv = ["placement", "{design}", "--tcl", "{tmp}/absent/params.tcl"]
message = "which does not exist"

[[refused]]
name = "placement_under_a_file"
argv = ["placement", "{design}", "--tcl", "{file}/params.tcl"]
message = "placement: error: the Tcl file {file}/params.tcl cannot be written, because {file} is a file"

[[refused]]
name = "placement_unknown_kit"
set = { "kit" = '"nokit"' }
argv = ["placement", "{design}"]
message = "placement: error: unknown kit 'nokit'; the kits are sky130, sg13g2"

[[refused]]
name = "write_unit_w_nan"
set = { "adder.unit_w_um" = "nan" }
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "write: error: [adder] unit_w_um = nan is not a positive size"

[[refused]]
name = "write_unit_w_zero"
set = { "adder.unit_w_um" = "0" }
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "write: error: [adder] unit_w_um = 0.0 is not a positive size"

[[refused]]
name = "write_unit_w_negative"
set = { "adder.unit_w_um" = "-1" }
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "write: error: [adder] unit_w_um = -1.0 is not a positive size"

[[refused]]
name = "write_unit_l_nan"
set = { "adder.unit_l_um" = "nan" }
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "write: error: [adder] unit_l_um = nan is not a positive size"

[[refused]]
name = "write_unit_l_zero"
set = { "adder.unit_l_um" = "0" }
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "write: error: [adder] unit_l_um = 0.0 is not a positive size"

[[refused]]
name = "write_unit_l_negative"
set = { "adder.unit_l_um" = "-1" }
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "write: error: [adder] unit_l_um = -1.0 is not a positive size"

[[refused]]
name = "write_unknown_kit"
set = { "kit" = '"nokit"' }
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "write: error: unknown kit 'nokit'; the kits are sky130, sg13g2"

[[refused]]
name = "write_sg13g2_design_on_sky130_schematic"
kit = "sg13g2"
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "is sized for IHP SG13G2, but {root}/xschem/sky130/steering_adder.sch is drawn with SKY130 devices"

[[refused]]
name = "write_sky130_design_on_sg13g2_schematic"
argv = ["write", "{design}", "{root}/xschem/sg13g2/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "is sized for SKY130, but {root}/xschem/sg13g2/steering_adder.sch is drawn with IHP SG13G2 devices"

[[refused]]
name = "write_third_of_a_group"
set = { "adder.allocation" = "[5, 3, 8, 5]" }
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "so its sizes no longer follow its allocation; run cinch-tone size --kit sky130 --allocation 5/3/8/5"

[[refused]]
name = "write_allocation_of_equal_fundamental"
set = { "adder.allocation" = "[1, 7, 7, 10]" }
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "so its sizes no longer follow its allocation"

[[refused]]
name = "write_sg13g2_swapped_groups"
kit = "sg13g2"
set = { "adder.allocation" = "[8, 5, 5, 8]" }
argv = ["write", "{design}", "{root}/xschem/sg13g2/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "so its sizes no longer follow its allocation"

[[refused]]
name = "write_into_a_folder"
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}"]
message = "is a folder; give a file name"

[[refused]]
name = "predict_empty_group_in_file"
set = { "adder.allocation" = "[5, 0, 8, 5]" }
argv = ["predict", "{design}"]
message = "predict: error: group 2 holds no units; every group needs at least one"

[[refused]]
name = "predict_empty_group_on_command_line"
argv = ["predict", "{design}", "--allocation", "5,0,8,5"]
message = "predict: error: group 2 holds no units; every group needs at least one"

[[refused]]
name = "predict_unknown_kit"
set = { "kit" = '"nokit"' }
argv = ["predict", "{design}"]
message = "predict: error: unknown kit 'nokit'; the kits are sky130, sg13g2"

[[refused]]
name = "yield_empty_group"
set = { "adder.allocation" = "[5, 0, 8, 5]" }
argv = ["yield", "{design}", "--samples", "10"]
message = "yield: error: group 2 holds no units; every group needs at least one"

[[refused]]
name = "yield_unknown_kit"
set = { "kit" = '"nokit"' }
argv = ["yield", "{design}", "--samples", "10"]
message = "yield: error: unknown kit 'nokit'; the kits are sky130, sg13g2"

[[refused]]
name = "size_output_here"
argv = ["size", "--kit", "sky130", "--output", "."]
message = "size: error: --output . is a folder; give a file name"

[[refused]]
name = "size_output_under_a_file"
argv = ["size", "--kit", "sky130", "--output", "{file}/design.toml", "--work", "{tmp}/work"]
message = "size: error: --output {file}/design.toml cannot be written, because {file} is a file"

[[refused]]
name = "size_work_under_a_file"
argv = ["size", "--kit", "sky130", "--output", "{tmp}/design.toml", "--work", "{file}/work"]
message = "size: error: --work {file}/work cannot be made, because {file} is a file"

[[refused]]
name = "size_unknown_kit"
argv = ["size", "--kit", "nokit", "--output", "{tmp}/design.toml", "--work", "{tmp}/work"]
message = "size: error: unknown kit 'nokit'; the kits are sky130, sg13g2"

[[refused]]
name = "size_allocation_with_empty_group"
argv = ["size", "--kit", "sky130", "--allocation", "8/0/13/8", "--output", "{tmp}/design.toml", "--work", "{tmp}/work"]
message = "size: error: --allocation 8/0/13/8 gives a group no units; every group needs at least one"

[[refused]]
name = "size_allocation_of_three_groups"
argv = ["size", "--kit", "sky130", "--allocation", "8/13/8", "--output", "{tmp}/design.toml", "--work", "{tmp}/work"]
message = "is not four whole unit counts written A/B/B/A"

[[refused]]
name = "pelgrom_no_jobs"
argv = ["pelgrom", "--kit", "sky130", "--jobs", "0", "--work", "{tmp}/work", "--kits-dir", "{tmp}", "--cases-dir", "{tmp}"]
message = "pelgrom: error: --jobs 0 must be at least 1"

[[refused]]
name = "pelgrom_negative_jobs"
argv = ["pelgrom", "--kit", "sky130", "--jobs", "-2", "--work", "{tmp}/work", "--kits-dir", "{tmp}", "--cases-dir", "{tmp}"]
message = "pelgrom: error: --jobs -2 must be at least 1"

[[refused]]
name = "pelgrom_negative_seed"
argv = ["pelgrom", "--kit", "sky130", "--seed", "-3", "--work", "{tmp}/work", "--kits-dir", "{tmp}", "--cases-dir", "{tmp}"]
message = "pelgrom: error: --seed -3 must be 0 or more"

[[refused]]
name = "pelgrom_two_pairs"
argv = ["pelgrom", "--kit", "sky130", "--pairs", "2", "--work", "{tmp}/work", "--kits-dir", "{tmp}", "--cases-dir", "{tmp}"]
message = "pelgrom: error: --pairs 2 is too few; a fit needs at least 30 pairs of each geometry"

[[refused]]
name = "pelgrom_one_pair_short_of_the_least"
argv = ["pelgrom", "--kit", "sg13g2", "--pairs", "29", "--work", "{tmp}/work", "--kits-dir", "{tmp}", "--cases-dir", "{tmp}"]
message = "pelgrom: error: --pairs 29 is too few"

[[refused]]
name = "pelgrom_work_under_a_file"
argv = ["pelgrom", "--kit", "sky130", "--work", "{file}/work", "--kits-dir", "{tmp}", "--cases-dir", "{tmp}"]
message = "pelgrom: error: --work {file}/work cannot be made, because {file} is a file"

[[refused]]
name = "pelgrom_unknown_kit"
argv = ["pelgrom", "--kit", "nokit", "--work", "{tmp}/work", "--kits-dir", "{tmp}", "--cases-dir", "{tmp}"]
message = "pelgrom: error: unknown kit 'nokit'; the kits are sky130, sg13g2"

[[refused]]
name = "corners_no_jobs"
argv = ["corners", "--kit", "sg13g2", "--jobs", "0", "--work", "{tmp}/work", "--kits-dir", "{tmp}"]
message = "corners: error: --jobs 0 must be at least 1"

[[refused]]
name = "corners_work_under_a_file"
argv = ["corners", "--kit", "sg13g2", "--work", "{file}/work", "--kits-dir", "{tmp}"]
message = "corners: error: --work {file}/work cannot be made, because {file} is a file"

[[refused]]
name = "corners_unknown_kit"
argv = ["corners", "--kit", "nokit", "--work", "{tmp}/work", "--kits-dir", "{tmp}"]
message = "corners: error: unknown kit 'nokit'; the kits are sky130, sg13g2"

# Inputs found by probing as a new user

[[refused]]
name = "predict_deep_nesting"
argv = ["predict", "{nested}"]
message = "predict: error: input file {nested} nests too deeply to be read"

[[refused]]
name = "yield_deep_nesting"
argv = ["yield", "{nested}"]
message = "nests too deeply to be read"

[[refused]]
name = "placement_deep_nesting"
argv = ["placement", "{nested}", "--tcl", "{tmp}/params.tcl"]
message = "nests too deeply to be read"

[[refused]]
name = "write_deep_nesting"
argv = ["write", "{nested}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "nests too deeply to be read"

[[refused]]
name = "placement_adder_not_a_table"
replace = [["[adder]", "adder = 3\n[spare]"]]
argv = ["placement", "{design}", "--tcl", "{tmp}/params.tcl"]
message = "has no [adder] table"

[[refused]]
name = "write_adder_not_a_table"
replace = [["[adder]", "adder = [1, 2]\n[spare]"]]
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "has no [adder] table"

[[refused]]
name = "write_zero_predicted_amplitude"
set = { "prediction.tt.amplitude_vpp" = "0" }
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "[prediction.tt] amplitude_vpp = 0 must be positive"

[[refused]]
name = "write_third_of_a_group_with_nan_predictions"
set = { "adder.allocation" = "[5, 3, 8, 5]", "prediction.tt.amplitude_vpp" = "nan", "prediction.tt.hd9_dbc" = "nan", "prediction.tt.thd_db" = "nan" }
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "[prediction.tt] amplitude_vpp = nan is not a finite number"

[[refused]]
name = "write_load_as_true"
set = { "filter.cl_pf" = "true" }
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "cl_pf = True is not a finite number"

[[refused]]
name = "placement_huge_dummy_ring"
set = { "adder.dummy_ring" = "9223372036854775807" }
argv = ["placement", "{design}", "--tcl", "{tmp}/params.tcl"]
message = "placement: error: [adder] dummy_ring = 9223372036854775807 lies outside 0 to 4"

[[refused]]
name = "write_dummy_ring_just_past"
set = { "adder.dummy_ring" = "5" }
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "write: error: [adder] dummy_ring = 5 lies outside 0 to 4"

[[refused]]
name = "placement_huge_allocation"
set = { "adder.allocation" = "[9223372036854775807, 1, 1, 1]" }
argv = ["placement", "{design}", "--tcl", "{tmp}/params.tcl"]
message = "more than 10000"

[[refused]]
name = "placement_allocation_just_past"
set = { "adder.allocation" = "[9998, 1, 1, 1]" }
argv = ["placement", "{design}"]
message = "placement: error: the allocation holds 10001 units, more than 10000"

[[refused]]
name = "predict_huge_allocation"
set = { "adder.allocation" = "[5000000, 8, 8, 5]" }
argv = ["predict", "{design}"]
message = "predict: error: the allocation holds 5000021 units, more than 10000"

[[refused]]
name = "yield_huge_allocation"
set = { "adder.allocation" = "[9223372036854775807, 1, 1, 1]" }
argv = ["yield", "{design}", "--samples", "20"]
message = "more than 10000"

[[refused]]
name = "yield_gm_over_i_past_weak_inversion"
set = { "adder.unit_gm_over_i_per_v" = "1e308" }
argv = ["yield", "{design}", "--samples", "20"]
message = "yield: error: unit gm/I = 1e+308 1/V lies above 50 1/V, past weak inversion"

[[refused]]
name = "yield_gm_over_i_just_past"
set = { "adder.unit_gm_over_i_per_v" = "50.01" }
argv = ["yield", "{design}", "--samples", "20"]
message = "lies above 50 1/V"

[[refused]]
name = "yield_too_many_samples"
argv = ["yield", "{design}", "--samples", "300000000"]
message = "yield: error: samples = 300000000 must be a whole number from 1 to 100000"

[[refused]]
name = "yield_one_sample_past"
argv = ["yield", "{design}", "--samples", "100001"]
message = "from 1 to 100000"

[[refused]]
name = "predict_long_name"
argv = ["predict", "{long}"]
message = "cannot be read (File name too long)"

[[refused]]
name = "yield_long_name"
argv = ["yield", "{long}"]
message = "cannot be read (File name too long)"

[[refused]]
name = "placement_long_name"
argv = ["placement", "{long}"]
message = "cannot be read (File name too long)"

[[refused]]
name = "placement_into_a_full_device"
argv = ["placement", "{design}", "--tcl", "/dev/full"]
message = "placement: error: the Tcl file /dev/full could not be written"

[[refused]]
name = "placement_through_a_dangling_link"
argv = ["placement", "{design}", "--tcl", "{dangling}"]
message = "placement: error: the Tcl file {dangling} could not be written"

[[refused]]
name = "write_latin_schematic"
argv = ["write", "{design}", "{latin}", "--output", "{tmp}/adder.sch"]
message = "write: error: schematic {latin} is not text"

[[refused]]
name = "size_allocation_of_superscripts"
argv = ["size", "--kit", "sky130", "--allocation", "\u00b2/1/1/1", "--output", "{tmp}/design.toml", "--work", "{tmp}/work"]
message = "is not four whole unit counts written A/B/B/A"

[[refused]]
name = "size_allocation_not_symmetric"
argv = ["size", "--kit", "sky130", "--allocation", "8/13/12/8", "--output", "{tmp}/design.toml", "--work", "{tmp}/work"]
message = "size: error: --allocation 8/13/12/8 is not symmetric; the split is A/B/B/A, so that HD5 cancels"

[[refused]]
name = "size_allocation_huge"
argv = ["size", "--kit", "sky130", "--allocation", "99999999999999999999/1/1/99999999999999999999", "--output", "{tmp}/design.toml", "--work", "{tmp}/work"]
message = "more than 10000"

[[refused]]
name = "predict_huge_load"
argv = ["predict", "{design}", "--cl-pf", "1e308"]
message = "predict: error: cl = 1e+296 F lies above 1e-06 F, beyond an on-chip filter"

[[refused]]
name = "yield_huge_capacitor"
set = { "filter.c1s_pf" = "1e308" }
argv = ["yield", "{design}", "--samples", "20"]
message = "c1s = 1e+296 F lies above 1e-06 F, beyond an on-chip filter"

[[refused]]
name = "yield_huge_unit_current"
set = { "adder.unit_current_ua" = "1e308" }
argv = ["yield", "{design}", "--samples", "20"]
message = "lies above 1 A"

[[refused]]
name = "yield_tiny_load"
set = { "filter.r1_w_um" = "1e-308" }
argv = ["yield", "{design}", "--samples", "20"]
message = "yield: error: load W = 1e-308 um is not a drawable size (0.01 to 10000 um)"

[[refused]]
name = "placement_empty_tcl_path"
argv = ["placement", "{design}", "--tcl", ""]
message = "placement: error: the Tcl file is empty; give a path"

[[refused]]
name = "write_empty_output"
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", ""]
message = "write: error: the output schematic is empty; give a path"

[[refused]]
name = "size_empty_output"
argv = ["size", "--kit", "sky130", "--output", "", "--work", "{tmp}/work"]
message = "size: error: --output is empty; give a path"

[[refused]]
name = "size_empty_work"
argv = ["size", "--kit", "sky130", "--output", "{tmp}/design.toml", "--work", ""]
message = "size: error: --work is empty; give a path"

[[refused]]
name = "pelgrom_empty_work"
argv = ["pelgrom", "--kit", "sky130", "--work", "", "--kits-dir", "{tmp}", "--cases-dir", "{tmp}"]
message = "pelgrom: error: --work is empty; give a path"

[[refused]]
name = "corners_empty_work"
argv = ["corners", "--kit", "sg13g2", "--work", "", "--kits-dir", "{tmp}"]
message = "corners: error: --work is empty; give a path"

[[refused]]
name = "placement_tcl_path_with_a_slash"
argv = ["placement", "{design}", "--tcl", "{tmp}/params.tcl/"]
message = "is a folder; give a file name"

[[refused]]
name = "write_output_with_a_slash"
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/out/adder.sch/"]
message = "is a folder; give a file name"

[[refused]]
name = "weights_word_for_grid_in_one_line"
argv = ["weights", "--grid", "ten", "--cancel", "3,5,7", "--units", "42"]
message = "weights: error: argument --grid: invalid int value: 'ten'"

[[refused]]
name = "predict_negative_infinite_phase_error"
argv = ["predict", "{design}", "--spe-percent", "-inf,0,0,0"]
message = "predict: error: SPE of phase 1 = -inf is not a finite number"

[[refused]]
name = "predict_tiny_negative_capacitance"
argv = ["predict", "{design}", "--c1-extracted-pf", "-1e-300"]
message = "predict: error: c1_extracted_pf = -1e-300 is negative"

[[refused]]
name = "yield_negative_infinite_limit"
argv = ["yield", "{design}", "--sfdr-min-dbc", "-inf"]
message = "yield: error: SFDR limit = -inf is not a finite number"

[[refused]]
name = "unknown_subcommand_in_one_line"
argv = ["nokit"]
message = "cinch-tone: error: unknown subcommand 'nokit'; the subcommands are weights, predict, placement"

[[refused]]
name = "placement_tiny_unit"
set = { "adder.unit_w_um" = "1e-308" }
argv = ["placement", "{design}", "--tcl", "{tmp}/params.tcl"]
message = "placement: error: [adder] unit_w_um = 1e-308 um is not a drawable size (0.01 to 10000 um)"

[[refused]]
name = "write_huge_switch"
set = { "adder.switch_l_um" = "1e308" }
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "write: error: [adder] switch_l_um = 1e+308 um is not a drawable size (0.01 to 10000 um)"

[[refused]]
name = "predict_phase_error_past_half_a_period"
argv = ["predict", "{design}", "--spe-percent", "1e308,0,0,0"]
message = "SPE must lie strictly between -50% and 50%"

[[refused]]
name = "predict_weight_error_past_double"
argv = ["predict", "{design}", "--mv-percent", "1e308,0,0,0"]
message = "predict: error: MV above 100% more than doubles a group; give its unit count instead"

[[refused]]
name = "predict_huge_unit_current"
argv = ["predict", "{design}", "--unit-current-ua", "1e308"]
message = "lies above 1 A"

[[refused]]
name = "placement_without_kit"
replace = [["kit = \"sky130\"\n", ""]]
argv = ["placement", "{design}", "--tcl", "{tmp}/params.tcl"]
message = "placement: error: no kit is given; the kits are sky130, sg13g2"

[[refused]]
name = "yield_kit_as_number"
set = { "kit" = "3" }
argv = ["yield", "{design}"]
message = "yield: error: unknown kit 3; the kits are sky130, sg13g2"

[[refused]]
name = "yield_empty_design_name"
argv = ["yield", ""]
message = "yield: error: the input file name is empty; give a path"

[[refused]]
name = "predict_folder_as_design"
argv = ["predict", "{tmp}"]
message = "predict: error: input file {tmp} is a folder, not a file"

# Refusals of design review case U6 and a new user's run

[[refused]]
name = "characterise_one_of_forty_mc_runs"
module = "cinch_tone.characterise.tables"
run = "one_of_forty_mc_runs"
argv = ["{run}", "{design}"]
message = "characterise: error: {run}/spec/mc holds 1 Monte Carlo run, but the sfdr_yield row of signoff/tonegen_sky130.limits.toml asks for 40; copy the whole run folder"

[[refused]]
name = "characterise_forty_one_mc_runs"
module = "cinch_tone.characterise.tables"
run = "forty_one_mc_runs"
argv = ["{run}", "{design}"]
message = "holds 41 Monte Carlo runs, but the sfdr_yield row of signoff/tonegen_sky130.limits.toml asks for 40"

[[refused]]
name = "characterise_sg13g2_design_on_sky130_run"
module = "cinch_tone.characterise.tables"
run = "as_built"
kit = "sg13g2"
argv = ["{run}", "{design}"]
message = "characterise: error: the design file {design} is sized for IHP SG13G2, but {run} holds a SKY130 run; give design/sky130.toml"

[[refused]]
name = "characterise_unknown_kit_design"
module = "cinch_tone.characterise.tables"
run = "as_built"
set = { "kit" = '"nokit"' }
argv = ["{run}", "{design}"]
message = "characterise: error: unknown kit 'nokit'; the kits are sky130, sg13g2"

[[refused]]
name = "characterise_report_of_the_other_kit"
module = "cinch_tone.characterise.tables"
run = "report_of_sg13g2"
argv = ["{run}", "{design}"]
message = "characterise: error: the run folder {run} is named for SKY130, but its report.json is of tonegen_sg13g2 on IHP SG13G2"

[[refused]]
name = "characterise_folder_named_for_the_other_kit"
module = "cinch_tone.characterise.tables"
run = "folder_named_for_sg13g2"
argv = ["{tmp}/tonegen_sg13g2", "{design}"]
message = "is named for IHP SG13G2, but its report.json is of tonegen_sky130 on SKY130"

[[refused]]
name = "characterise_report_of_unknown_kit"
module = "cinch_tone.characterise.tables"
run = "report_of_unknown_kit"
argv = ["{run}", "{design}"]
message = "{run}/report.json names the configuration tonegen_nokit, of unknown kit 'nokit'; the kits are sky130, sg13g2"

[[refused]]
name = "characterise_folder_named_for_unknown_kit"
module = "cinch_tone.characterise.tables"
run = "folder_named_for_unknown_kit"
argv = ["{tmp}/tonegen_nokit", "{design}"]
message = "characterise: error: the run folder {tmp}/tonegen_nokit names the configuration tonegen_nokit, of unknown kit 'nokit'"

[[refused]]
name = "characterise_run_log_without_elapsed_time"
module = "cinch_tone.characterise.tables"
run = "log_without_elapsed_time"
argv = ["{run}", "{design}"]
message = "characterise: error: {run}/spec/mc/tt_vdd_1.62_sample_07/run.log holds no elapsed time of ngspice, so the run time is unknown; end the bench's .control section with rusage"

[[refused]]
name = "characterise_run_log_with_two_elapsed_times"
module = "cinch_tone.characterise.tables"
run = "log_with_two_elapsed_times"
argv = ["{run}", "{design}"]
message = "ss_hot/run.log holds 2 elapsed times of ngspice, not one"

[[refused]]
name = "characterise_without_report"
module = "cinch_tone.characterise.tables"
run = "without_report"
argv = ["{run}", "{design}"]
message = "characterise: error: {run}/report.json not found, so the run has no verdict"

[[refused]]
name = "characterise_report_cut_short"
module = "cinch_tone.characterise.tables"
run = "report_cut_short"
argv = ["{run}", "{design}"]
message = "characterise: error: {run}/report.json is not a signoff report in JSON"

[[refused]]
name = "characterise_report_without_verdict"
module = "cinch_tone.characterise.tables"
run = "report_without_verdict"
argv = ["{run}", "{design}"]
message = "report.json: the verdict None is not one of PASS, OPEN, PARTIAL, FAIL"

[[refused]]
name = "characterise_report_of_unknown_verdict"
module = "cinch_tone.characterise.tables"
run = "report_of_unknown_verdict"
argv = ["{run}", "{design}"]
message = "report.json: the verdict 'MAYBE' is not one of PASS, OPEN, PARTIAL, FAIL"

[[refused]]
name = "characterise_report_without_spec_check"
module = "cinch_tone.characterise.tables"
run = "report_without_spec_check"
argv = ["{run}", "{design}"]
message = "report.json holds no result of the spec check"

[[refused]]
name = "write_unit_w_below_minimum"
set = { "adder.unit_w_um" = "0.2" }
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "write: error: [adder] unit_w_um = 0.2 um lies below the SKY130 minimum transistor width of 0.42 um; run cinch-tone size --kit sky130"

[[refused]]
name = "placement_unit_w_below_minimum"
set = { "adder.unit_w_um" = "0.2" }
argv = ["placement", "{design}", "--tcl", "{tmp}/params.tcl"]
message = "placement: error: [adder] unit_w_um = 0.2 um lies below the SKY130 minimum transistor width of 0.42 um"

[[refused]]
name = "placement_unit_l_below_minimum"
set = { "adder.unit_l_um" = "0.14" }
argv = ["placement", "{design}", "--tcl", "{tmp}/params.tcl"]
message = "placement: error: [adder] unit_l_um = 0.14 um lies below the SKY130 minimum transistor length of 0.15 um"

[[refused]]
name = "write_switch_w_below_minimum"
set = { "adder.switch_w_um" = "[1.25, 0.4, 2, 1.25]" }
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "write: error: [adder] switch_w_um = 0.4 um lies below the SKY130 minimum transistor width of 0.42 um"

[[refused]]
name = "placement_switch_l_below_minimum"
set = { "adder.switch_l_um" = "0.1" }
argv = ["placement", "{design}", "--tcl", "{tmp}/params.tcl"]
message = "placement: error: [adder] switch_l_um = 0.1 um lies below the SKY130 minimum transistor length of 0.15 um"

[[refused]]
name = "write_sg13g2_unit_w_below_minimum"
kit = "sg13g2"
set = { "adder.unit_w_um" = "0.1" }
argv = ["write", "{design}", "{root}/xschem/sg13g2/steering_adder.sch", "--output", "{tmp}/adder.sch"]
message = "write: error: [adder] unit_w_um = 0.1 um lies below the IHP SG13G2 minimum transistor width of 0.15 um; run cinch-tone size --kit sg13g2"

[[refused]]
name = "placement_sg13g2_switch_l_below_minimum"
kit = "sg13g2"
set = { "adder.switch_l_um" = "0.12" }
argv = ["placement", "{design}", "--tcl", "{tmp}/params.tcl"]
message = "placement: error: [adder] switch_l_um = 0.12 um lies below the IHP SG13G2 minimum transistor length of 0.13 um"

[[refused]]
name = "write_bias_unit_w_below_minimum"
set = { "adder.unit_w_um" = "0.2" }
argv = ["write", "{design}", "{root}/xschem/sky130/bias.sch", "--output", "{tmp}/bias.sch"]
message = "write: error: [adder] unit_w_um = 0.2 um lies below the SKY130 minimum transistor width of 0.42 um"

[[refused]]
name = "write_bias_resistor_below_minimum_length"
set = { "bias.zero_l_um" = "0.3" }
argv = ["write", "{design}", "{root}/xschem/sky130/bias.sch", "--output", "{tmp}/bias.sch"]
message = "write: error: resistor RZERO of bias: L = 0.3 um lies below the SKY130 minimum resistor length of 0.5 um"

[[refused]]
name = "write_flop_nmos_below_minimum"
set = { "flop.nmos_w_um" = "0.3" }
argv = ["write", "{design}", "{root}/xschem/sky130/flop.sch", "--output", "{tmp}/flop.sch"]
message = "write: error: transistor MCKN1 of flop: W = 0.3 um lies below the SKY130 minimum transistor width of 0.42 um"

[[refused]]
name = "write_driver_length_below_minimum"
set = { "driver.l_um" = "0.1" }
argv = ["write", "{design}", "{root}/xschem/sky130/switch_driver.sch", "--output", "{tmp}/driver.sch"]
message = "of switch_driver: L = 0.1 um lies below the SKY130 minimum transistor length of 0.15 um"

[[refused]]
name = "write_filter_resistor_below_minimum_length"
set = { "filter.r1_segment_l_um" = "0.4" }
argv = ["write", "{design}", "{root}/xschem/sky130/output_filter.sch", "--output", "{tmp}/filter.sch"]
message = "write: error: resistor R1P of output_filter: L = 0.4 um lies below the SKY130 minimum resistor length of 0.5 um"

[[refused]]
name = "write_filter_capacitor_below_minimum"
set = { "filter.c1d_side_um" = "1.5" }
argv = ["write", "{design}", "{root}/xschem/sky130/output_filter.sch", "--output", "{tmp}/filter.sch"]
message = "write: error: capacitor C1P of output_filter: W = 1.5 um lies below the SKY130 minimum capacitor width of 2 um"

[[refused]]
name = "size_output_in_proc"
argv = ["size", "--kit", "sky130", "--output", "/proc/design.toml", "--work", "{tmp}/work"]
message = "size: error: --output /proc/design.toml cannot be written in /proc (No such file or directory); give a path that you can write"

[[refused]]
name = "size_work_in_proc"
argv = ["size", "--kit", "sky130", "--output", "{tmp}/design.toml", "--work", "/proc/cinch_work"]
message = "size: error: --work /proc/cinch_work cannot be made in /proc (No such file or directory); give a folder that you can write"

[[refused]]
name = "write_folder_in_proc"
argv = ["write", "{design}", "{root}/xschem/sky130/steering_adder.sch", "--folder", "/proc/cinch"]
message = "write: error: --folder /proc/cinch cannot be made in /proc (No such file or directory); give a folder that you can write"

[[refused]]
name = "size_negative_allocation"
argv = ["size", "--kit", "sky130", "--allocation", "-5/8/8/-5", "--output", "{tmp}/design.toml", "--work", "{tmp}/work"]
message = "size: error: --allocation -5/8/8/-5 holds a negative unit count; every group needs at least one unit, written A/B/B/A"

[[refused]]
name = "size_negative_inner_groups"
argv = ["size", "--kit", "sky130", "--allocation", "5/-8/-8/5", "--output", "{tmp}/design.toml", "--work", "{tmp}/work"]
message = "size: error: --allocation 5/-8/-8/5 holds a negative unit count"

[[refused]]
name = "fft_raw_folder"
script = "benches/fft.py"
argv = ["tone", "--raw", "{tmp}"]
message = "fft: error: {tmp} is a folder, not a raw file; give the run's file, such as {tmp}/tone.raw"

[[refused]]
name = "fft_unknown_bench"
script = "benches/fft.py"
argv = ["nobench", "--raw", "{file}"]
message = "fft: error: unknown bench 'nobench'; the benches are mc, power_cycle, startup, tone"

[[refused]]
name = "yield_one_sample"
argv = ["yield", "{design}", "--samples", "1"]
message = "yield: error: --samples 1 is too few; the spread needs at least 2 samples"

[[refused]]
name = "yield_no_sample"
argv = ["yield", "{design}", "--samples", "0"]
message = "yield: error: --samples 0 is too few"

# Command lines that must run

[[accepted]]
name = "predict_negative_phase_error"
argv = ["predict", "{root}/design/sky130.toml", "--spe-percent", "-0.1,0,0,0"]
printed = "predict: spe_percent  -0.1 +0 +0 +0"

[[accepted]]
name = "predict_negative_weight_error_first"
argv = ["predict", "{root}/design/sg13g2.toml", "--mv-percent", "-0.5,0.2,0,0", "--dcv-percent", "-.1,0,0,0"]
printed = "predict: mv_percent   -0.5 +0.2 +0 +0"

[[accepted]]
name = "yield_of_the_design_file"
argv = ["yield", "{root}/design/sky130.toml", "--samples", "200"]
printed = "yield: done"

[[accepted]]
name = "placement_into_its_folder"
argv = ["placement", "{root}/design/sg13g2.toml", "--tcl", "{tmp}/params.tcl"]
printed = "placement: wrote {tmp}/params.tcl"

[[accepted]]
name = "yield_two_samples"
argv = ["yield", "{root}/design/sky130.toml", "--samples", "2"]
printed = "yield: done"

[[accepted]]
name = "placement_sg13g2_at_the_minimum"
kit = "sg13g2"
set = { "adder.unit_w_um" = "0.15", "adder.unit_l_um" = "0.13", "adder.switch_l_um" = "0.13" }
argv = ["placement", "{design}", "--tcl", "{tmp}/params.tcl"]
printed = "placement: wrote {tmp}/params.tcl"
