#!/usr/bin/env python3
"""Model DNL and INL from a slow ramp"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from converter_run import command_environment  # noqa: E402
from model_blocks import block_parameters  # noqa: E402
from model.converter import Parameters, convert  # noqa: E402
from model.linearity import code_density, ramp, worst  # noqa: E402

# Samples per code of the ramp; the noise of a real ramp is left out, so
# the histogram shows the weights and the offset against common mode alone
PER_CODE = 64


def main():
    header, netlist, folder = command_environment("model_linearity")

    try:
        parameters = Parameters(**block_parameters(header, netlist, folder, "model_linearity"))
        samples = ramp(parameters.full_scale, PER_CODE)
        linearity = code_density(convert(samples, parameters, noise=False).codes)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"model_linearity: {error}", file=sys.stderr)
        return 1

    np.savetxt(folder / "model_linearity.txt", np.column_stack([linearity.codes, linearity.dnl, linearity.inl]),
               fmt=["%d", "%.5f", "%.5f"], header="code, DNL (LSB), INL (LSB)")
    print(f"dnl_worst_lsb = {worst(linearity.dnl):.4f}")
    print(f"inl_worst_lsb = {worst(linearity.inl):.4f}")
    print(f"dnl_rms_lsb = {np.sqrt(np.mean(linearity.dnl ** 2)):.4f}")
    print(f"missing_codes = {int(np.sum(linearity.dnl <= -1))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
