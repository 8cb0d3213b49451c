import sys

from benches import offset

CELL = "ovtl_crtl_cg4"
NAME = "offset_cg4"


def main():
    return offset.main(CELL, NAME)


if __name__ == "__main__":
    sys.exit(main())
