"""Figures of a chain or irr run, read from if.txt in $SIGNOFF_DIR.

Run as `python3 -m purebandfront.post chain` (or irr) from the project root. On any fault the
reason goes to stderr, no figure is printed and the exit status is 2.
"""

import os
import sys
from pathlib import Path

from .extract import COLUMNS, measure, read_wrdata, stage_split

BENCHES = ("chain", "irr")


def figures(bench, measurement, split=None):
    """The (name, value) pairs that a bench prints, in order."""
    iq = [
        ("gain_error_db", measurement.gain_error_db),
        ("phase_error_deg", measurement.phase_error_deg),
    ]
    if bench == "chain":
        return [
            ("gain_db", measurement.gain_i_db),
            ("gain_db", measurement.gain_q_db),
            ("irr_db", measurement.irr_db),
            ("gain_i_db", measurement.gain_i_db),
            ("gain_q_db", measurement.gain_q_db),
            *iq,
            ("lna_gain_db", split.lna_gain_db),
            ("mixer_gain_db", split.mixer_gain_db),
        ]
    if bench == "irr":
        return [("irr_db", measurement.irr_db), *iq]
    raise ValueError(f"unknown bench {bench!r}, expected one of {', '.join(BENCHES)}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1 or argv[0] not in BENCHES:
            raise ValueError(f"usage: python3 -m purebandfront.post {'|'.join(BENCHES)}")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        bench = argv[0]
        columns = COLUMNS + ("rfo",) if bench == "chain" else COLUMNS
        record = read_wrdata(Path(folder) / "if.txt", columns)
        split = stage_split(record) if bench == "chain" else None
        lines = [f"{name} = {value:.4f}" for name, value in figures(bench, measure(record), split)]
    except Exception as error:
        print(f"post: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
