import sys

from benches import offset

CELL = "ovtl_crtl_maj3"
NAME = "offset_maj3"


def main():
    return offset.main(CELL, NAME)


if __name__ == "__main__":
    sys.exit(main())
