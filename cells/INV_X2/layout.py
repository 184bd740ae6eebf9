"""INV_X2: flexcell's inverter of 2 fingers, finished on the Chirb template."""

import sys

from chirb import families, template


def build(path, t=None):
    families.inverter("INV_X2", 2, t or template.load()).write(path)


if __name__ == "__main__":
    build(sys.argv[1])
