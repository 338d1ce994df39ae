import os
import pathlib
import re
import sys

from codgm3 import bench, measure, tones

RAMPS = {"fast": 1e-6, "slow": 10e-3}
# A live reference carries tens of microamperes in every line.
LEAST = 1e-6


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    match = re.search(r"^operating point ((?:\s*\S+){4})\s*$", log, re.MULTILINE)
    if not match:
        sys.exit("no operating point in run.log")
    reference = [float(value) for value in match.group(1).split()]
    times = {}
    for label, ramp in RAMPS.items():
        time, currents = tones.read_trace(folder / f"startup_{label}.txt")
        try:
            times[label] = measure.settling_time(time, currents, reference, ramp_end=ramp, least=LEAST)
        except measure.MeasurementError as error:
            # A reference that never reaches its operating point has not settled by the end of the run,
            # so the whole time after the ramp is reported as a bound that fails the row.
            times[label] = time[-1] - ramp
            print(f"{label} ramp: not settled when the run ended ({error})")
            continue
        print(f"{label} ramp of {ramp * 1e6:g} us: settled {times[label] * 1e6:.3f} us after its end")
    bench.figure("settle_us", max(times.values()) * 1e6)


if __name__ == "__main__":
    main()
