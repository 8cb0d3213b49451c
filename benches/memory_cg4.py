import sys

from benches import function_cg4, memory

CELL = "ovtl_crtl_cg4"
NAME = "memory_cg4"

# trims on phi in V, which hold the worst case's distance below t as well as the offset: 53 to 77 mV on the layout
# of commit 5ef0038
SPAN = (0.0, 0.2)


def main():
    return memory.main(CELL, NAME, function_cg4.PLAN.phases, SPAN)


if __name__ == "__main__":
    sys.exit(main())
