# Ladder deck lines
def spice_value(value):
    return f"{value:.9e}"


def segment_lines(prefix, start, end, resistance, body, count):
    # Draw each segment with half its body capacitance at each end
    nodes = [start] + [f"{prefix}{index}" for index in range(1, count)] + [end]
    lines = []
    for index in range(count):
        lines += [f"r{prefix}{index} {nodes[index]} {nodes[index + 1]} {spice_value(resistance / count)}",
                  f"c{prefix}{index}a {nodes[index]} 0 {spice_value(body / 2)}",
                  f"c{prefix}{index}b {nodes[index + 1]} 0 {spice_value(body / 2)}"]
    return lines
