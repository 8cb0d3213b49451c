import sys

from benches import driven_hold, hold

# the vectors nearest t, of weighted sums T - 1 and T
PLAN = hold.Plan("ovtl_crtl_cg4", "driven_hold_cg4", sums=(15, 16))


def main():
    return driven_hold.main(PLAN)


if __name__ == "__main__":
    sys.exit(main())
