import sys

from benches import function_cg4, offset

CELL = "ovtl_crtl_cg4"
NAME = "offset_cg4"

# CG4's offset moves by less than 1 uV for 1 mV of t at the sense enable, so its transient takes a coarser step
# limit than MAJ3's, whose offset moves by 7 uV
LIMIT_NS = 0.05


def main():
    return offset.main(CELL, NAME, function_cg4.PLAN.phases, LIMIT_NS)


if __name__ == "__main__":
    sys.exit(main())
