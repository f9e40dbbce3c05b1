"""Phase margin of the Cherry-Hooper TIA stage's loop from the core bench's Tian runs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from loops_post import loop  # noqa: E402


def main():
    margin = loop(Path(os.environ.get("SIGNOFF_DIR", ".")), "ch")
    figures = {"ch_pm_deg": margin["pm_deg"], "ch_dc_gain": margin["dc_gain"]}
    if margin["ugf_hz"] is not None:
        figures["ch_ugf_mhz"] = margin["ugf_hz"] / 1e6
    measure.report(figures)


if __name__ == "__main__":
    measure.main_guard(main)
