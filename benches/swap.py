#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# swap.py: loop closed on ideal blocks, then on transistors one at a time
# ----------------------------------------------------------------------------

import concurrent.futures
import csv
import re
import sys

import loop
from wimtoc import calibration, measure, run

ORDER = ("ref_buf", "pfd", "cp", "lpf", "vc_ref", "vco", "div2_tspc", "div_prog", "out_buf")
WORKERS = 4


def top_level(corner, cal, on_transistors, folder):
    """The analog top with every block not yet on transistors replaced by its ideal twin."""
    text = (run.ROOT / "spice/wimtoc_analog.spice").read_text()
    gain = (cal["f_high"] - cal["f_low"]) / (cal["v_high"] - cal["v_low"])
    extra = {"vco": f" fc={cal['f_preset']:.6e} kv={gain:.6e} vc={cal['v_preset']:.5f}",
             "vc_ref": f" vc={cal['v_c']:.5f} dv={(cal['v_high'] - cal['v_low']) / 2:.5f}",
             "div_prog": " m=4"}
    for block in ORDER:
        if block not in on_transistors:
            text = re.sub(rf"(?m)^(x\w+\s.*\s){block}\s*$", lambda match: f"{match[1]}{block}_model{extra.get(block, '')}", text)
    path = folder / "wimtoc_analog_swap.spice"
    path.write_text(text)
    return path


def step(job):
    corner, cal, count = job
    on_transistors = ORDER[:count]
    folder = corner.folder / f"step{count}"
    folder.mkdir(exist_ok=True)
    corner.folder = folder
    levels = ("spice/vco.spice", "benches/design/behavioural.spice", str(top_level(corner, cal, on_transistors, folder)))
    delay = loop.reference_delay(corner, cal, 8, levels)
    reference, feedback, _, _, seconds = loop.loop_run(corner, "loop", cal, 8, delay, True, loop.RELEASE + 300e-9, levels)
    verdict = measure.lock_verdict(reference, feedback, loop.RELEASE, loop.LOCK_WINDOW)
    return count, on_transistors[-1] if on_transistors else "none", verdict, seconds


def main():
    corner = run.Corner()
    cal = loop.calibrate(corner, 8)
    jobs = [(run.Corner(), cal, count) for count in range(len(ORDER) + 1)]
    with concurrent.futures.ProcessPoolExecutor(WORKERS) as pool:
        results = sorted(pool.map(step, jobs))
    with open(corner.folder / "swap.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["step", "last_block_on_transistors", "locked", "phase_error_ps", "settle_ns", "cpu_s"])
        for count, block, verdict, seconds in results:
            table.writerow([count, block, verdict["locked"], f"{verdict['final_ps']:.3f}", f"{verdict['settle_ns']:.1f}", f"{seconds:.0f}"])
            print(f"step{count}_locked = {verdict['locked']}")
            print(f"step{count}_settle_ns = {verdict['settle_ns']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, calibration.CalibrationError) as error:
        sys.exit(f"swap: {error}")
