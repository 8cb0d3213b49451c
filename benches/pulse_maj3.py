import sys

from benches import pulse

# A, B, C of weighted sums T and T - 1
PLAN = pulse.Plan("ovtl_crtl_maj3", "pulse_maj3", above=(0, 1, 1), below=(0, 0, 1))


def main():
    return pulse.main(PLAN)


if __name__ == "__main__":
    sys.exit(main())
