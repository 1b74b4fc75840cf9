"""Figures of the channel benches, computed from the waveforms that their decks write."""

import os
import sys
from pathlib import Path

from envelope import channel, levels, wake
from filter import dynamic_range, gm_linear
from loop import rect_loop
from sampler import sample_range, sampler
from start import seq_start, startup
from waveform import MeasureError

BENCHES = {"gm_linear": gm_linear, "wake": wake, "channel": channel, "levels": levels, "dynamic_range": dynamic_range,
           "startup": startup, "sampler": sampler, "seq_start": seq_start,
           "sample_range": sample_range, "rect_loop": rect_loop}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}  (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"{argv[1]}: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
