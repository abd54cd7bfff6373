"""Ramp integral nonlinearity of the driver against its end-point line."""

import argparse
import sys

import numpy as np

from sitbias.raw import RawFileError, read_raw, run_file

VIN_LOW = 0.1875
VIN_HIGH = 0.375


def endpoint_deviation(vin, vout, low=VIN_LOW, high=VIN_HIGH):
    """Input points from low to high and the output's deviation there from the line through the end points, in V."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    if vin[0] > low + 1e-9 or vin[-1] < high - 1e-9:
        raise ValueError(f"sweep {vin[0]:.4g} to {vin[-1]:.4g} V does not cover {low} to {high} V")

    inside = (vin >= low - 1e-9) & (vin <= high + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than three sweep points inside the end points")
    out_low = np.interp(low, vin, vout)
    out_high = np.interp(high, vin, vout)
    slope = (out_high - out_low) / (high - low)
    return vin[inside], vout[inside] - (out_low + slope * (vin[inside] - low))


def endpoint_inl(vin, vout, low=VIN_LOW, high=VIN_HIGH):
    """Return (worst signed deviation, peak absolute deviation) from the line through the two end points, in V."""
    _, deviation = endpoint_deviation(vin, vout, low, high)
    worst = deviation[np.argmax(np.abs(deviation))]
    return float(worst), float(abs(worst))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="raw file of the inl bench (default: $SIGNOFF_DIR/inl.raw)")
    parser.add_argument("--trace", default="v(out)")
    args = parser.parse_args(argv)

    path = run_file(args.raw, "inl.raw")
    if path is None:
        print("inl: no raw file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        vin, waves = read_raw(path, [args.trace])
        worst, peak = endpoint_inl(vin, np.real(waves[args.trace]))
    except (RawFileError, ValueError) as error:
        print(f"inl: {error}", file=sys.stderr)
        return 1

    print(f"inl_mv = {peak * 1e3:.4f}")
    print(f"inl_signed_mv = {worst * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
