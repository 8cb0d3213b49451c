import sys

from benches import crtl, function

# E high leaves room for Q to reach its rail at ss, and E low for the sense node that fell to recover from its
# undershoot below VSS; the two main runs share out the 273 main cycles
PLAN = function.Plan("ovtl_crtl_cg4", "function_cg4", crtl.Phases(low_ns=1.5, high_ns=2.5, switch_ns=0.6),
                     runs=2, limit_ns=0.05)


def main():
    return function.main(PLAN)


if __name__ == "__main__":
    sys.exit(main())
