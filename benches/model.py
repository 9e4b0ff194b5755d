import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from nosdm import blocks, model, overload, spice, trimrun
from nosdm.waves import command

# dBFS of the amplitude sweep, each a coherent tone over 2^16 cycles
SWEEP_DBFS = (-80, -60, -40, -20, -12, -6, -3, -1)
SWEEP_LENGTH = 1 << 16
SWEEP_BIN = 7


def amplitude_sweep(code, values, pool):
    """The sweep's runs, submitted to pool; each gives its level, SNDR and SNR once done."""
    return [(level, pool.submit(model.sndr, code, parameters=values, length=SWEEP_LENGTH, tone_bin=SWEEP_BIN,
                                amplitude=10 ** (level / 20))) for level in SWEEP_DBFS]


def main():
    folder, header, cells = spice.bench_files()
    corner = spice.environment("SIGNOFF_CORNER")
    vdd = float(spice.environment("SIGNOFF_VDD"))
    temp = float(spice.environment("SIGNOFF_TEMP"))

    # the production trim and the corner's own block runs are independent, so they run side by side,
    # and so do the model runs after them; each is its own single-threaded simulator process
    with ThreadPoolExecutor(max_workers=3) as pool:
        held = os.environ.get("SIGNOFF_CODE")
        trimming = None if held else pool.submit(trimrun.production_trim, folder, header, cells, corner)
        at_corner = None
        if held or not trimrun.at_production(temp, vdd):
            at_corner = pool.submit(blocks.measure, folder / "corner", header, cells, vdd)
        result = trimming.result() if trimming else None
        values, extra = at_corner.result() if at_corner else (result.values, result.extra)
        model.write_parameters(folder / "corner.params", values)
        code = int(held) if held else result.code

        figures = pool.submit(model.sndr, code, parameters=values, keep=folder / "sndr.bits")
        quiet = pool.submit(model.sndr, code, parameters={**values, **{name: 0.0 for name in model.NOISE}})
        sweep = amplitude_sweep(code, values, pool)
        below, above = overload.corner_runs(model.run, code, values, pool)
        figures, quiet = figures.result(), quiet.result()
        sweep = [(level, run.result()["sndr_db"], run.result()["snr_db"]) for level, run in sweep]
    np.savetxt(folder / "amplitude_sweep.csv", np.array(sweep), delimiter=",", fmt="%.4f",
               header="dbfs,sndr_db,snr_db", comments="")

    print(f"code = {code}{' (held)' if held else ''}")
    if result is not None:
        trimrun.write_search(folder / "trim_search.csv", result)
        print(f"trim_code = {result.code}")
        print(f"rc_nearest_code = {result.rc_nearest_code}")
        print(f"trim_code_error = {result.code_error}")
        print(f"rc_error_at_trim_pct = {result.rc_error_pct():.3f}")
        print(f"rc_error_at_mid_code_pct = {result.rc_error_pct(15):.3f}")
    print(f"tone_dbfs = {figures['tone_dbfs']:.3f}")
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"snr_db = {figures['snr_db']:.2f}")
    print(f"noise_uvrms = {figures['noise_uvrms']:.3f}")
    print(f"sndr_without_noise_db = {quiet['sndr_db']:.2f}")
    print(f"x1_peak_v = {figures['x1_peak_v']:.3f}")
    print(f"x2_peak_v = {figures['x2_peak_v']:.3f}")
    print(f"peak_sndr_db = {max(row[1] for row in sweep):.2f}")
    for level, longest in {**below, **above}.items():
        print(f"longest_run_{'m' if level < 0 else ''}{abs(level) * 100:.0f}_bits = {longest}")
    clear, sets = overload.window_figures(list(below.values()), list(above.values()))
    print(f"longest_run_below_window_bits = {clear}")
    print(f"longest_run_above_window_bits = {sets}")
    for name in ("ota1_gain_db", "ota2_gain_db", "ota1_ugf_mhz", "ota2_ugf_mhz", "ck_over_c2",
                 "dac_rise_delay_ns", "dac_fall_delay_ns", "in1_white_nv", "in1_flicker_nv"):
        print(f"{name} = {values[name]:.4g}")


if __name__ == "__main__":
    command("model", main)
