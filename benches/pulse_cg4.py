import sys

from benches import pulse

# A0, B0, A1, B1, A2, B2, A3, B3 of weighted sums T and T - 1
PLAN = pulse.Plan("ovtl_crtl_cg4", "pulse_cg4", above=(0, 0, 0, 0, 0, 0, 1, 1), below=(0, 1, 0, 1, 0, 1, 0, 1))


def main():
    return pulse.main(PLAN)


if __name__ == "__main__":
    sys.exit(main())
