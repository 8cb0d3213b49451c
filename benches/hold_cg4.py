import sys

from benches import hold

# the vectors nearest t, of weighted sums T - 1 and T
PLAN = hold.Plan("ovtl_crtl_cg4", "hold_cg4", sums=(15, 16))


def main():
    return hold.main(PLAN)


if __name__ == "__main__":
    sys.exit(main())
