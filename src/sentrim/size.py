"""`sentrim size`."""

import sys


def add_arguments(parser) -> None:
    pass


def main(args) -> int:
    print("not built yet: size", file=sys.stderr)
    return 2
