"""CLKBUF_X4: flexcell's buffer with a four-finger output, finished on the Chirb template."""

import sys

from chirb import families, template


def build(path, t=None):
    families.buffer("CLKBUF_X4", 4, t or template.load()).write(path)


if __name__ == "__main__":
    build(sys.argv[1])
