import sys

from benches import crtl, function

# MAJ3's few cycles run long and on a coarse step limit, judged on levels only
PLAN = function.Plan("ovtl_crtl_maj3", "function_maj3", crtl.PHASES, runs=1, limit_ns=function.COARSE_NS)


def main():
    return function.main(PLAN)


if __name__ == "__main__":
    sys.exit(main())
