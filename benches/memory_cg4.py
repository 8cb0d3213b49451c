import sys

from benches import function_cg4, memory

CELL = "ovtl_crtl_cg4"
NAME = "memory_cg4"


def main():
    return memory.main(CELL, NAME, function_cg4.PLAN.phases)


if __name__ == "__main__":
    sys.exit(main())
