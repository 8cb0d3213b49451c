import sys

from benches import settle

CELL = "ovtl_crtl_maj3"
NAME = "settle_maj3"


def main():
    return settle.main(CELL, NAME)


if __name__ == "__main__":
    sys.exit(main())
