import sys

from benches import function_cg4, offset

CELL = "ovtl_crtl_cg4"
NAME = "offset_cg4"


def main():
    return offset.main(CELL, NAME, function_cg4.PLAN.phases)


if __name__ == "__main__":
    sys.exit(main())
