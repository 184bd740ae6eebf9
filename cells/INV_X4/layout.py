"""INV_X4: flexcell's inverter of 4 fingers, finished on the Chirb template."""

import sys

from chirb import families, template


def build(path, t=None):
    families.inverter("INV_X4", 4, t or template.load()).write(path)


if __name__ == "__main__":
    build(sys.argv[1])
