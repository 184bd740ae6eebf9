"""CLKBUF_X8: flexcell's buffer with a two-finger first stage and an eight-finger output, finished on the Chirb template."""

import sys

from chirb import families, template

# The first stage is narrowed to 0.37 and 0.64 um and the output PMOS to 0.98 um so that cell_rise and cell_fall
# stay within 5 % of each other over the middle of the table at every corner and bias point. At full width the
# rising output was up to 14 % slower at 0.6 ns input slew.
FIRST = {"nmos": 0.37, "pmos": 0.64}
OUTPUT = {"nmos": 0.57, "pmos": 0.98}


def build(path, t=None):
    widths = {band: [FIRST[band]] * 2 + [OUTPUT[band]] * 8 for band in FIRST}
    families.buffer("CLKBUF_X8", 8, t or template.load(), first=2, widths=widths).write(path)


if __name__ == "__main__":
    build(sys.argv[1])
