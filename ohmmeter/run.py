"""One conversion at the typical corner for a sensor value given on the command line."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

from . import counts, ntc, periods
from .post import osc_edges, select_edge
from .waveform import WaveformError, column, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = ["bias", "ladder", "switches", "opamp", "comparator", "intcap"]
SUFFIX = {"k": 1e3, "meg": 1e6, "m": 1e-3}


def ohms(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(k|meg)?", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a resistance: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def deck(sensor_ohm):
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    body = (ROOT / "benches/conversion.sp").read_text().replace("$ROOT", str(ROOT))
    body = re.sub(r"rsens=\S+", f"rsens={sensor_ohm:g}", body, count=1)
    title, rest = body.split("\n", 1)
    header = [f".lib {library} tt", ".temp 27", ".param vdd=1.8", ".options reltol=1e-4"]
    header += [f".include {ROOT / 'cells' / leaf}.spice" for leaf in LEAVES]
    return "\n".join([title, *header, rest])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ohmmeter.run")
    parser.add_argument("--sensor", type=ohms, default=60e3, help="sensor resistance (default 60k)")
    parser.add_argument("--folder", default=str(ROOT / "build/run"))
    arguments = parser.parse_args(argv)

    folder = pathlib.Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "conversion.sp").write_text(deck(arguments.sensor))
    with open(folder / "conversion.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "conversion.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"error: ngspice failed, see {folder / 'conversion.log'}", file=sys.stderr)
        return 1

    try:
        columns = read_wrdata(folder / "loop.dat")
        stop = column(columns, "time")[-1]
        sensor, reference = periods.channel_periods(osc_edges(columns, 1.8), select_edge(columns, 1.8), stop)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # first edge half a clock into each gate
    offset = 0.5 / counts.CLOCK_HZ
    sensor_count = counts.gate_counts(sensor, offset)
    reference_count = counts.gate_counts(reference, offset)

    ratio = sensor / reference
    resistance = ntc.sensor_ohm(ratio)
    print(f"sensor period     {sensor * 1e9:10.2f} ns")
    print(f"reference period  {reference * 1e9:10.2f} ns")
    print(f"sensor counts     {sensor_count.periods:6d} periods {sensor_count.clocks:6d} clocks")
    print(f"reference counts  {reference_count.periods:6d} periods {reference_count.clocks:6d} clocks")
    print(f"ratio of counts   {counts.ratio(sensor_count, reference_count):10.5f}")
    print(f"ratio             {ratio:10.5f}")
    print(f"sensor            {resistance / 1e3:10.3f} kOhm ({arguments.sensor / 1e3:g} kOhm in the testbench, "
          f"{100 * (resistance / arguments.sensor - 1):+.3f} %)")
    print(f"NTC temperature   {ntc.ntc_celsius(resistance):10.2f} C (100 kOhm at 25 C, B = 3950 K)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
