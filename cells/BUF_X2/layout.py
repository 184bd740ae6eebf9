"""BUF_X2: flexcell's buffer with a two-finger output, finished on the Chirb template."""

import sys

from chirb import families, template


def build(path, t=None):
    families.buffer("BUF_X2", 2, t or template.load()).write(path)


if __name__ == "__main__":
    build(sys.argv[1])
