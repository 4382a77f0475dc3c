# Command-line parsing
import argparse
import sys


def negative_value(text):
    # Accept -0.1, -.5, -1e-300, -inf, -5/8/8/-5 and comma lists of them
    if not text.startswith("-") or text.startswith("--"):
        return False
    if text[1:2].isdigit() or text[1:2] == ".":
        return True
    try:
        [float(item) for item in text.split(",")]
    except ValueError:
        return False
    return True


class Parser(argparse.ArgumentParser):
    # Report in one line, without the usage block
    def __init__(self, *args, prefix=None, **options):
        super().__init__(*args, **options)
        self.prefix = prefix or self.prog.split()[-1]

    def error(self, message):
        print(f"{self.prefix}: error: {message} (see --help)", file=sys.stderr)
        sys.exit(2)

    def parse_args(self, args=None, namespace=None):
        args = list(sys.argv[1:] if args is None else args)

        # Bind a negative value to the option before it, which argparse would take for an option itself
        joined = []
        index = 0
        while index < len(args):
            action = self._option_string_actions.get(args[index])
            takes_value = action is not None and action.nargs is None and action.const is None
            if takes_value and index + 1 < len(args) and negative_value(args[index + 1]):
                joined.append(f"{args[index]}={args[index + 1]}")
                index += 2
            else:
                joined.append(args[index])
                index += 1
        return super().parse_args(joined, namespace)
