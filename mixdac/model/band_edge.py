"""Rejection at a 5 MHz LO against the baseband input capacitance and the slices' output conductance.

The model is fitted at the bench's corner and run on mix5's plan with C_bb and
g_ds scaled one at a time, so that each figure shows what one of the two
terms of g_ds Z_cm buys.
"""

import dataclasses
import math
import sys

from mixdac.model import rnm
from mixdac.model.__main__ import baseband_run, core_run, model_levels, model_plan, parameters, signoff_paths, timed
from mixdac.post import RecordError

BENCH = "mix5"
ADDED_C = (0.0, 25e-12, 50e-12, 100e-12, 150e-12)
GDS_SCALES = (1.0, 0.75, 0.5)


def scaled(model_parameters, added_c=0.0, gds_scale=1.0):
    """Parameters with C_bb raised by added_c and every unit's g_ds scaled."""
    if added_c < 0 or not gds_scale > 0:
        raise RecordError(f"C_bb may only grow and g_ds scale must be positive, got {added_c:g} F and {gds_scale:g}")
    return dataclasses.replace(model_parameters, input_c=model_parameters.input_c + added_c,
                               slice_gds=model_parameters.slice_gds * gds_scale)


def cases(added=ADDED_C, scales=GDS_SCALES):
    """(added C_bb, g_ds scale) pairs: C_bb alone, then g_ds alone."""
    return [(value, 1.0) for value in added] + [(0.0, scale) for scale in scales if scale != 1.0]


def rejection(levels):
    return {"hr3_db": 20 * math.log10(levels["wanted"] / levels["third"]),
            "hr5_db": 20 * math.log10(levels["wanted"] / levels["fifth"])}


def main():
    try:
        paths = signoff_paths()
        (paths["dir"] / "model_cpu.txt").write_text("")
        base = parameters(core_run(paths), baseband_run(paths))
        with timed(paths["dir"], "model_build_icarus"):
            command = rnm.build(paths["dir"], "icarus")
        rows = []
        for added, scale in cases():
            with timed(paths["dir"], "model_run"):
                record = rnm.simulate(command, scaled(base, added, scale), model_plan(BENCH), paths["dir"])
            rows.append((added, scale, rejection(model_levels(record, BENCH))))
    except RecordError as error:
        print(f"mixdac.model.band_edge: error: {error}", file=sys.stderr)
        return 1

    print(f"input_c_pf = {base.input_c * 1e12:.4f}")
    print(f"slice_gds_us = {base.slice_gds * 1e6:.4f}")
    for added, scale, figures in rows:
        name = f"c{added * 1e12:.0f}p_gds{round(scale * 100)}"
        print(f"hr3_{name}_db = {figures['hr3_db']:.4f}")
        print(f"hr5_{name}_db = {figures['hr5_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
