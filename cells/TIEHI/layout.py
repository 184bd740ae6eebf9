"""TIEHI: flexcell's one_x1 cell, with Y on its "one" node, finished on the Chirb template."""

import sys

from chirb import families, template


def build(path, t=None):
    families.tie("TIEHI", "one", t or template.load()).write(path)


if __name__ == "__main__":
    build(sys.argv[1])
