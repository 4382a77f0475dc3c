# Command lines that must be refused
# {root} is the project, {tmp} the test's own folder and working folder, {file} a plain file in it.
# {design} is a copy of design/<kit>.toml with the lines of set replaced, keyed section.key or key.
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
