"""Differential insertion loss of both board channels at 8 GHz, by an ngspice AC run."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHANNEL_DIR = ROOT / "channel"
LENGTHS = ("long", "short")
FREQUENCY_HZ = 8e9

DECK = """channel insertion loss at 8 GHz
.include {header}
.include {params}
.include {netlist}
.include {channel}/section.sp
.include {channel}/long.sp
.include {channel}/short.sp
{instances}
.control
ac lin 1 {frequency:g} {frequency:g}
{measures}
set wr_singlescale
set wr_vecnames
wrdata {data} {vectors}
.endc
.end
"""

# 0.5 V on each side through 50 ohm, so SDD21 is twice the differential output
INSTANCE = """Vsource_{name}p source_{name}p 0 dc 0 ac 0.5
Vsource_{name}n source_{name}n 0 dc 0 ac -0.5
Rsource_{name}p source_{name}p {name}_inp 50
Rsource_{name}n source_{name}n {name}_inn 50
Xchannel_{name} {name}_inp {name}_inn {name}_outp {name}_outn channel_{name}
Rload_{name}p {name}_outp 0 50
Rload_{name}n {name}_outn 0 50
"""


def fail(message):
    print(f"channel bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def read_data(path):
    if not path.is_file():
        fail(f"ngspice wrote no {path.name}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) != 1 or len(rows[0]) != len(names):
        fail(f"{path.name} does not hold one row of {len(names)} columns")
    values = dict(zip(names, map(float, rows[0])))
    if not math.isclose(values.get("frequency", 0.0), FREQUENCY_HZ, rel_tol=1e-9):
        fail(f"{path.name} is not at {FREQUENCY_HZ:g} Hz")
    return values


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    deck_path = work / "channel_ac.sp"
    log_path = work / "channel_ac.log"
    data_path = work / "channel_ac.txt"
    data_path.unlink(missing_ok=True)

    instances = "\n".join(INSTANCE.format(name=name) for name in LENGTHS)
    measures = "\n".join(f"let sdd21_{name} = mag(2*(v({name}_outp)-v({name}_outn)))" for name in LENGTHS)
    deck_path.write_text(DECK.format(
        header=os.environ["SIGNOFF_HEADER"], params=ROOT / "benches" / "params.inc",
        netlist=os.environ["SIGNOFF_NETLIST"],
        channel=CHANNEL_DIR, instances=instances, frequency=FREQUENCY_HZ, measures=measures,
        data=data_path, vectors=" ".join(f"sdd21_{name}" for name in LENGTHS)))

    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                                cwd=work)
    log_text = log_path.read_text()
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {log_path}")
    for line in log_text.splitlines():
        if line.lower().lstrip().startswith("error") or "aborted" in line.lower():
            fail(f"ngspice reported '{line.strip()}', see {log_path}")

    values = read_data(data_path)
    for name in LENGTHS:
        magnitude = values.get(f"sdd21_{name}")
        if magnitude is None or not math.isfinite(magnitude) or not 0 < magnitude < 1:
            fail(f"SDD21 of the {name} channel reads {magnitude}")
        print(f"{name}_loss_db = {-20 * math.log10(magnitude):.3f}")


if __name__ == "__main__":
    main()
