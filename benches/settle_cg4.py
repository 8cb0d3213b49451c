import sys

from benches import settle

CELL = "ovtl_crtl_cg4"
NAME = "settle_cg4"


def main():
    return settle.main(CELL, NAME)


if __name__ == "__main__":
    sys.exit(main())
