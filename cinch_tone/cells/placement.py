# Common-centroid unit map
import math
import sys

from cinch_tone import arguments, paths
from cinch_tone import design as design_file
from cinch_tone.cells import adder_layout
from cinch_tone.cells.adder_layout import array_shape
from cinch_tone.table import print_table

GROUP_LABELS = "ABCDEFGH"
DUMMY = "."
MAX_UNITS = 10000
MAX_DUMMY_RING = 4


class PlacementError(ValueError):
    pass


def check_allocation(allocation):
    if not allocation:
        raise PlacementError("the allocation is empty")
    if len(allocation) > len(GROUP_LABELS):
        raise PlacementError(f"at most {len(GROUP_LABELS)} groups can be placed")
    for index, count in enumerate(allocation):
        if isinstance(count, bool) or not isinstance(count, int):
            raise PlacementError(f"group {index + 1} count {count!r} is not an integer")
        if count <= 0:
            raise PlacementError(f"group {index + 1} count {count} is not positive")
    if sum(allocation) > MAX_UNITS:
        raise PlacementError(f"the allocation holds {sum(allocation)} units, more than {MAX_UNITS}")


def slot_order(rows, columns):
    # Order slot pairs from the centre outwards, by angle within a ring
    centre_row = (rows - 1) / 2
    centre_column = (columns - 1) / 2
    seen = set()
    pairs = []
    centre = None
    for row in range(rows):
        for column in range(columns):
            mirror = (rows - 1 - row, columns - 1 - column)
            if (row, column) in seen:
                continue
            seen.add((row, column))
            seen.add(mirror)
            dy = row - centre_row
            dx = column - centre_column
            if mirror == (row, column):
                centre = (row, column)
                continue
            key = (round(dx * dx + dy * dy, 6), round(math.atan2(dy, dx) % math.pi, 6))
            pairs.append((key, (row, column), mirror))
    pairs.sort()
    return centre, [(first, second) for _, first, second in pairs]


def place(allocation, rows=None, columns=None):
    check_allocation(allocation)
    total = sum(allocation)
    if rows is None or columns is None:
        rows, columns = array_shape(total)
    if rows * columns < total:
        raise PlacementError(f"{rows} x {columns} slots cannot hold {total} units")
    counts = list(allocation) + [rows * columns - total]
    empty_group = len(allocation)
    centre, pairs = slot_order(rows, columns)
    grid = [[None] * columns for _ in range(rows)]

    # Place odd leftovers nearest the centre
    singles = [group for group, count in enumerate(counts) if count % 2]
    remaining = list(counts)
    if centre is not None:
        if not singles:
            raise PlacementError("an odd array needs one odd group")
        group = singles.pop(0)
        grid[centre[0]][centre[1]] = group
        remaining[group] -= 1
    if len(singles) % 2:
        raise PlacementError("odd groups cannot be paired")
    while singles:
        first_group, second_group = singles.pop(0), singles.pop(0)
        first, second = pairs.pop(0)
        grid[first[0]][first[1]] = first_group
        grid[second[0]][second[1]] = second_group
        remaining[first_group] -= 1
        remaining[second_group] -= 1

    # Put empty slots on the outermost pairs
    while remaining[empty_group]:
        first, second = pairs.pop()
        grid[first[0]][first[1]] = empty_group
        grid[second[0]][second[1]] = empty_group
        remaining[empty_group] -= 2

    # Spread the rest pair by pair, neediest group first
    total_pairs = [count // 2 for count in remaining]
    for first, second in pairs:
        group = max(
            (g for g in range(len(allocation)) if remaining[g]),
            key=lambda g: (remaining[g] / 2 / total_pairs[g], -g),
        )
        grid[first[0]][first[1]] = group
        grid[second[0]][second[1]] = group
        remaining[group] -= 2

    labels = [[DUMMY if cell == empty_group else GROUP_LABELS[cell] for cell in row] for row in grid]
    return labels


def add_dummy_ring(labels, width):
    if width < 0:
        raise PlacementError("the dummy ring width is negative")
    columns = len(labels[0]) + 2 * width
    edge = [[DUMMY] * columns for _ in range(width)]
    body = [[DUMMY] * width + row + [DUMMY] * width for row in labels]
    return edge + body + edge


def centroid(labels, label):
    spots = [(row, column) for row, line in enumerate(labels) for column, cell in enumerate(line) if cell == label]
    if not spots:
        raise PlacementError(f"no slot holds group {label}")
    row = sum(spot[0] for spot in spots) / len(spots)
    column = sum(spot[1] for spot in spots) / len(spots)
    return row, column, len(spots)


def render(labels):
    # Print the top row first, as the layout is seen
    return "\n".join(" ".join(row) for row in reversed(labels))


def tcl_map(labels):
    rows = " ".join("{" + " ".join(row) + "}" for row in labels)
    return "{" + rows + "}"


def from_design(path):
    design = design_file.load(path)
    if "kit" in design:
        design_file.kit_name(design)
    allocation = design["adder"].get("allocation")
    if not isinstance(allocation, list):
        raise PlacementError("[adder] allocation is missing or not a list")
    ring = design_file.adder_value(design, "dummy_ring", int)
    if not 0 <= ring <= MAX_DUMMY_RING:
        raise PlacementError(f"[adder] dummy_ring = {ring} lies outside 0 to {MAX_DUMMY_RING}")
    return add_dummy_ring(place(allocation), ring), allocation


def drawn_sizes(design, allocation):
    # Read drawable unit and switch sizes
    sizes = {f"{key}_um": design_file.device_size(design, f"{key}_um", "transistor", dimension)
             for key, dimension in (("unit_w", "width"), ("unit_l", "length"), ("switch_l", "length"))}
    sizes["switch_w_um"] = design_file.device_list(design, "switch_w_um", len(allocation), "transistor", "width")
    return sizes


def tcl_text(design_path):
    design = design_file.load(design_path)
    kit = design_file.kit_name(design)
    labels, allocation = from_design(design_path)
    sizes = drawn_sizes(design, allocation)
    lines = ["# Adder parameters, written by cinch_tone.cells.placement from " + str(design_path)]
    for key in ("unit_w", "unit_l", "switch_l"):
        lines.append(f"set {key} {sizes[key + '_um']:g}")
    widths = sizes["switch_w_um"]
    lines.append("set switch_widths {" + " ".join(f"{width:g}" for width in widths) + "}")
    lines.append(f"set dummy_ring {design_file.adder_value(design, 'dummy_ring', int)}")
    lines.append("set allocation {" + " ".join(str(count) for count in allocation) + "}")
    lines.append("set groups {" + " ".join(GROUP_LABELS[: len(allocation)]) + "}")
    lines.append("set unit_map " + tcl_map(labels))
    try:
        lines += adder_layout.tcl_lines(kit)
        lines += adder_layout.lane_lines(kit, labels, GROUP_LABELS[: len(allocation)], sizes["unit_w_um"],
                                         sizes["unit_l_um"])
    except adder_layout.AdderLayoutError as error:
        raise PlacementError(str(error)) from None
    return "\n".join(lines) + "\n"


def write_tcl(design_path, output):
    output = paths.check_file(output, "the Tcl file", PlacementError, make_folder=False)
    paths.write_text(output, tcl_text(design_path), "the Tcl file", PlacementError)


def main(argv=None):
    parser = arguments.Parser(prog="cinch-tone placement", description="common-centroid map of the unit array")
    parser.add_argument("design", help="design/<kit>.toml")
    parser.add_argument("--tcl", help="write the map and sizes as Tcl for the layout script, into a folder that exists")
    args = parser.parse_args(argv)
    try:
        # Check every input first
        labels, allocation = from_design(args.design)
        if args.tcl is not None:
            paths.check_file(args.tcl, "the Tcl file", PlacementError, make_folder=False)
            text = tcl_text(args.design)

        # Print the map
        print(f"placement: {len(allocation)} groups, {sum(allocation)} units, "
              f"{len(labels)} x {len(labels[0])} slots with dummies")
        print(render(labels))
        rows = []
        for index in range(len(allocation)):
            row, column, count = centroid(labels, GROUP_LABELS[index])
            rows.append([GROUP_LABELS[index], count, f"{row:.3f}", f"{column:.3f}"])
        print_table(["group", "units", "centroid row", "centroid column"], rows, right=(1, 2, 3))

        # Write the layout parameters
        if args.tcl is not None:
            paths.write_text(args.tcl, text, "the Tcl file", PlacementError)
            print(f"placement: wrote {args.tcl}")
    except (PlacementError, design_file.DesignError) as error:
        print(f"placement: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
