import sys

from benches import hold

# every vector
PLAN = hold.Plan("ovtl_crtl_maj3", "hold_maj3", sums=(0, 3))


def main():
    return hold.main(PLAN)


if __name__ == "__main__":
    sys.exit(main())
