# ------------------------------------------------------------------------------
# model_inl.py  -  model INL with and without DWA at the corner
# ------------------------------------------------------------------------------
# The model bench of signoff/dac.toml: the corner's block simulations give the
# parameters, then the logic drives the model over all 4096 codes for seeds 1
# to 30, at the kit's MIM matching and at a unit mismatch of 0.5 %, with DWA
# on and off. Every figure comes from the model.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from kabdwa.model import ModelError, inl_figures  # noqa: E402
from model_params import from_environment  # noqa: E402


def main():
    params = from_environment()
    try:
        figures, lines = inl_figures(params)
    except (ModelError, ValueError, OSError) as err:
        raise SystemExit(f"model_inl: {err}")
    for (name, value), line in zip(figures, lines):
        print(f"model, {line}")
        print(f"{name} = {value:.6f}")


if __name__ == "__main__":
    main()
