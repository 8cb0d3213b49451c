import sys

from benches import driven_hold, hold

# every vector
PLAN = hold.Plan("ovtl_crtl_maj3", "driven_hold_maj3", sums=(0, 3))


def main():
    return driven_hold.main(PLAN)


if __name__ == "__main__":
    sys.exit(main())
