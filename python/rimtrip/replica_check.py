"""Trip sweep of the lowest slice through its sampler copy against the same sweep through
the whole rimtrip_adc, at tt.

``python3 -m rimtrip.replica_check WORKDIR [SAMPLES_PER_LSB]``
"""

import sys
from pathlib import Path

import numpy as np

from rimtrip import bench, trip_sweep
from rimtrip.crossings import corner_files
from rimtrip.spice import run_parallel

LIMIT_MV = 0.1


def main(workdir, samples_per_lsb):
    corner = corner_files("tt_1p20V_27C", Path(workdir))
    taps = trip_sweep.GROUPS[0]
    options = bench.LONG_OPTIONS
    approach = bench.LSB / samples_per_lsb
    jobs = [(trip_sweep.group_deck(corner, taps, options, approach), corner.workdir / "copy"),
            (trip_sweep.replica_deck(corner, taps, options, approach), corner.workdir / "converter")]
    (copy_log, copy_cpu), (whole_log, whole_cpu) = run_parallel(jobs, timeout=3 * 3600)
    copy = np.array(trip_sweep.parse_trips(copy_log, taps))
    whole = np.array(trip_sweep.parse_trips(whole_log, taps))
    print(f"{options}, {samples_per_lsb} samples a LSB")
    print(f"CPU minutes: copy {copy_cpu / 60:.1f}, whole converter {whole_cpu / 60:.1f}")
    for tap, first, second in zip(taps, copy, whole):
        print(f"tap {tap}: copy {first * 1e3:.3f} mV, whole converter {second * 1e3:.3f} mV, "
              f"difference {(first - second) * 1e3:+.3f} mV")
    worst = float(np.max(np.abs(copy - whole)) * 1e3)
    print(f"largest difference {worst:.3f} mV (limit {LIMIT_MV} mV)")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 -m rimtrip.replica_check WORKDIR [SAMPLES_PER_LSB]")
    main(sys.argv[1], float(sys.argv[2]) if len(sys.argv) == 3 else 4.0)
