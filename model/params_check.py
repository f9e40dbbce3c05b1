"""Check that committed model parameters match a fresh fit, as the logic's testbench reads them."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import fit  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("committed", help="the committed parameters")
    parser.add_argument("fresh", help="the model bench's model_params.txt from a run at the same corner")
    args = parser.parse_args()
    differences = fit.parameter_differences(fit.read_parameters(args.committed), fit.read_parameters(args.fresh))
    for line in differences:
        print(f"{args.committed}: {line}", file=sys.stderr)
    if differences:
        print(f"{args.committed} is not current; remake it with make model-params", file=sys.stderr)
        sys.exit(1)
    print(f"{args.committed} matches {args.fresh}")


if __name__ == "__main__":
    measure.main_guard(main)
