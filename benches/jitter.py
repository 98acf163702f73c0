#!/usr/bin/env python3
# ----------------------------------------------------------------------
# jitter.py  random jitter estimate from nominal loop figures
# ----------------------------------------------------------------------

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luazi import jitter, ngspice  # noqa: E402

# Nominal figures at tt and TRIM 7. The model bench passes its own fit.
NOMINAL = jitter.LoopParameters(
    slope_v_per_s = 15e-3 / 1e-12,
    gm_s          = 6.6e-6,
    pulse_s       = 1.4e-9,
    reference_hz  = 250e6,
    r_ohm         = 2e3,
    c1_f          = 100e-12,
    c2_f          = 2e-12,
    kv_hz_per_v   = 4.6e9,
    f0_hz         = 6.0e9,
)


def main():
    header, netlist, folder = ngspice.environment_header()
    result = jitter.estimate(header, netlist, folder / "jitter", NOMINAL)

    details = dict(result.details)
    (folder / "jitter.json").write_text(json.dumps(details, indent=1, default=float) + "\n")
    print(f"jitter_rms_ps = {result.rms_s * 1e12:.4f}")
    for name, value in result.rms_by_source_s.items():
        print(f"{name}_rms_ps = {value * 1e12:.4f}")
    for offset, value in result.ring_free_dbc.items():
        print(f"ring_free_{offset / 1e6:g}mhz_dbc = {value:.2f}")
    for offset, value in details["ring_thermal_dbc"].items():
        print(f"ring_thermal_{offset / 1e6:g}mhz_dbc = {value:.2f}")
    print(f"band = {details['band']}")
    print(f"vctrl_v = {details['vctrl_v']:.4f}")
    print(f"ring_ghz = {details['ring_hz'] / 1e9:.4f}")
    print(f"isf_rms_rad_per_fc = {details['isf_rms_rad_per_fc']:.5f}")
    print(f"isf_dc_rad_per_fc = {details['isf_dc_rad_per_fc']:.5f}")
    print(f"kick_shift_max_ps = {details['largest_shift_s'] * 1e12:.4f}")
    print(f"kick_scatter_ps = {details['kick_scatter_s'] * 1e12:.4f}")
    print(f"sampler_rms_mv = {details['sampler_rms_v'] * 1e3:.4f}")
    print(f"cpu_s = {details['cpu_s']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"jitter bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
