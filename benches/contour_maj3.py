import sys

from benches import contour

if __name__ == "__main__":
    sys.exit(contour.main("ovtl_crtl_maj3"))
