"""Writes a configuration for the crossing corners into build/crossings and runs the given benches there.

The crossings are not sign-off corners: they run once, outside CI, and their results go
into the design note on crossings.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"

# name, process, supply, temperature, passives; ss_hot_rlow is already a corner of the channel
CROSSINGS = [
    ("ss_cold_rlow", "ss", 1.71, -40, "low"),
    ("ff_hot_lowv", "ff", 1.71, 85, "low"),
    ("ff_cold_rhigh", "ff", 1.89, -40, "high"),
    ("tt_cold_lowv", "tt", 1.71, -40, None),
]


def corner_table(name, process, vdd, temp, passives):
    lines = ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
    if passives:
        lines += [f'res = "{passives}"', f'cap = "{passives}"']
    return "\n".join(lines) + "\n"


def write_configuration():
    limits = (ROOT / "signoff" / "rxfe.limits.toml").read_text()
    marker = "\n[[spec]]"
    if marker not in limits:
        raise SystemExit("crossings: no [[spec]] table in the channel's limits")
    head, tail = limits.split(marker, 1)
    extra = "\n".join(corner_table(*crossing) for crossing in CROSSINGS)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "crossings.limits.toml").write_text(head + "\n" + extra + marker + tail)

    config = (ROOT / "signoff" / "rxfe.toml").read_text()
    include = 'include = "signoff/rxfe.limits.toml"'
    if include not in config:
        raise SystemExit("crossings: the channel's configuration does not include its limits")
    config = config.replace(include, 'include = "build/crossings/crossings.limits.toml"')
    (OUT / "crossings.toml").write_text(config)
    return OUT / "crossings.toml"


def main():
    benches = sys.argv[1:] or ["ac", "loops", "dac", "latch", "startup", "light"]
    config = write_configuration()
    corners = ",".join(["ss_cold", "ss_hot_rlow"] + [crossing[0] for crossing in CROSSINGS])
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--corner", corners,
               "--samples", "0", "--out", "build/crossings/run"]
    print(" ".join(command), flush=True)
    sys.exit(subprocess.call(command, cwd=ROOT))


if __name__ == "__main__":
    main()
