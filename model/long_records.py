import argparse
import time
from pathlib import Path

import numpy as np

from .parameters import read_parameters
from .records import Channel, seeded_noise, tone, tone_bursts

FULL_SCALE = 40e-3  # peak, as in the benches' stimulus file
RATE = 48000
SEED = 7


def segments():
    """Named pieces of the long record, each a (name, samples) pair."""
    pieces = []
    for frequency in (500.0, 2000.0, 8000.0):
        for share in (0.5, 0.05):
            pieces.append((f"tone_{frequency:.0f}hz_fs_x{share:g}", tone(frequency, share * FULL_SCALE, 1.0, RATE)))
    pieces.append(("bursts_2000hz", tone_bursts(2000.0, 0.5 * FULL_SCALE, 2.0, RATE, period=0.1, length=0.05)))
    pieces.append(("noise", seeded_noise(0.25 * FULL_SCALE, 2.0, RATE, SEED)))
    return pieces


def main():
    parser = argparse.ArgumentParser(description="long records through the channel model")
    parser.add_argument("parameters", nargs="?", default=Path(__file__).resolve().parents[1]
                        / "tests" / "cases" / "model_parameters_typ.toml")
    arguments = parser.parse_args()

    parameters = read_parameters(arguments.parameters)
    channel = Channel(parameters, RATE)
    pieces = segments()
    record = np.concatenate([samples for _, samples in pieces])
    duration = len(record) / RATE

    start = time.process_time()
    result = channel.run(record)
    elapsed = time.process_time() - start

    # envelope over the second half of each piece
    offset = 0
    for name, samples in pieces:
        settled = result["envelope"][offset + len(samples) // 2: offset + len(samples)]
        print(f"model_envelope_{name}_mv = {settled.mean() * 1e3:.4g}")
        offset += len(samples)
    print(f"model_record_s = {duration:.4g}")
    print(f"model_cpu_s = {elapsed:.4g}")
    print(f"model_real_time_factor = {duration / elapsed:.4g}")


if __name__ == "__main__":
    main()
