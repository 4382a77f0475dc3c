# Plain text tables


def format_table(header, rows, right=()):
    # Pad short rows, then right-align the given columns
    lines = [[str(cell) for cell in line] for line in [header] + list(rows)]
    count = max(len(line) for line in lines)
    lines = [line + [""] * (count - len(line)) for line in lines]
    widths = [max(len(cell) for cell in column) for column in zip(*lines)]
    text = []
    for line in lines:
        cells = [cell.rjust(width) if index in right else cell.ljust(width)
                 for index, (cell, width) in enumerate(zip(line, widths))]
        text.append("  ".join(cells).rstrip())
    return "\n".join(text)


def print_table(header, rows, right=()):
    print(format_table(header, rows, right), flush=True)
