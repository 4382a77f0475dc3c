# Weights requests that must be refused
# Each message is a fragment of the plain error that the refusal prints.

[[refused]]
name = "ninth_on_ten"
grid = 10
cancel = [3, 5, 7, 9]
units = 42
message = "image of the fundamental"

[[refused]]
name = "ninth_alone_on_ten"
grid = 10
cancel = [9]
units = 42
message = "image of the fundamental"

[[refused]]
name = "seventh_on_eight"
grid = 8
cancel = [3, 7]
units = 40
message = "image of the fundamental"

[[refused]]
name = "empty_set"
grid = 10
cancel = []
units = 42
message = "no harmonic to cancel"

[[refused]]
name = "even_harmonic"
grid = 10
cancel = [3, 4]
units = 42
message = "is even"

[[refused]]
name = "eleventh_harmonic"
grid = 24
cancel = [3, 11]
units = 42
message = "out of range"

[[refused]]
name = "first_harmonic"
grid = 10
cancel = [1]
units = 42
message = "out of range"

[[refused]]
name = "odd_grid"
grid = 9
cancel = [3, 5, 7]
units = 42
message = "is odd"

[[refused]]
name = "coarse_grid"
grid = 4
cancel = [3]
units = 42
message = "too coarse"

[[refused]]
name = "fine_grid"
grid = 26
cancel = [3]
units = 42
message = "largest handled grid"

[[refused]]
name = "negative_units"
grid = 10
cancel = [3, 5, 7]
units = -42
message = "not positive"

[[refused]]
name = "zero_units"
grid = 10
cancel = [3, 5, 7]
units = 0
message = "not positive"

[[refused]]
name = "odd_units_four_phases"
grid = 10
cancel = [3, 5, 7]
units = 43
message = "even unit total"

[[refused]]
name = "too_few_units"
grid = 10
cancel = [3, 5, 7]
units = 2
message = "cannot fill"

# Stop garbled command lines

[[garbled]]
name = "letter_in_harmonics"
argv = ["weights", "--grid", "10", "--cancel", "3,x", "--units", "42"]
message = "not a comma-separated list"

[[garbled]]
name = "empty_item_in_harmonics"
argv = ["weights", "--grid", "10", "--cancel", "3,,5", "--units", "42"]
message = "not a comma-separated list"

[[garbled]]
name = "word_for_grid"
argv = ["weights", "--grid", "ten", "--cancel", "3,5,7", "--units", "42"]
message = "invalid int value"

[[garbled]]
name = "missing_units"
argv = ["weights", "--grid", "10", "--cancel", "3,5,7"]
message = "required"

[[garbled]]
name = "missing_grid"
argv = ["weights", "--cancel", "3,5,7", "--units", "42"]
message = "required"

[[garbled]]
name = "no_subcommand"
argv = []
message = "no subcommand"

[[garbled]]
name = "unknown_subcommand"
argv = ["weigths", "--grid", "10"]
message = "unknown subcommand"
