import sys

from benches import memory

CELL = "ovtl_crtl_maj3"
NAME = "memory_maj3"


def main():
    return memory.main(CELL, NAME)


if __name__ == "__main__":
    sys.exit(main())
