import sys

from benches import crtl, memory

CELL = "ovtl_crtl_maj3"
NAME = "memory_maj3"

# trims on phi in V, which hold the worst case's distance below t as well as the offset: 296 to 318 mV on the
# layout of commit 5ef0038
SPAN = (0.2, 0.4)


def main():
    return memory.main(CELL, NAME, crtl.PHASES, SPAN)


if __name__ == "__main__":
    sys.exit(main())
