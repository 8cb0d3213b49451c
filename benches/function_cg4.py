import sys

from benches import crtl, function

# E high leaves room for E to Q at ss and a longer sense delay, and E low lets the sense nodes recover from the
# undershoot that follows a decision; the two main runs share out the 273 main cycles
PLAN = function.Plan("ovtl_crtl_cg4", "function_cg4", crtl.Phases(low_ns=2.0, high_ns=2.2, switch_ns=0.8),
                     runs=2, limit_ns=0.05)


def main():
    return function.main(PLAN)


if __name__ == "__main__":
    sys.exit(main())
