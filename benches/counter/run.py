import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
FIGURE = re.compile(r"^([a-z_]+) = (-?\d+)$")


class BenchError(Exception):
    pass


def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    text = Path(log).read_text()
    if result.returncode != 0:
        sys.stdout.write(text)
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def figures(text, names, log):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice in {log}")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing from {log}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="the counter's self-checking and reset testbenches in Icarus")
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for every file the bench writes (default $SIGNOFF_DIR)")
    parser.add_argument("--parameters", type=Path, default=ROOT / "tests" / "cases",
                        help="folder with model_parameters_CORNER.toml")
    arguments = parser.parse_args(argv)
    if arguments.out is None:
        raise BenchError("no output folder: give --out or set SIGNOFF_DIR")
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    rtl = ROOT / "rtl" / "counter.sv"

    # STIMULUS
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [env.get("PYTHONPATH"), str(ROOT)]))
    # no bytecode cache, which would land in the source tree
    env["PYTHONDONTWRITEBYTECODE"] = "1"
    stimulus = out / "cases.txt"
    run([sys.executable, str(HERE / "stimulus.py"), "--parameters", str(arguments.parameters),
         "--out", str(stimulus)], out / "stimulus.log", env)

    # SELF-CHECKING TESTBENCH
    run(["iverilog", "-g2012", "-o", str(out / "counter_tb.vvp"), str(HERE / "counter_tb.sv"), str(rtl)],
        out / "compile_counter_tb.log")
    text = run(["vvp", "-n", str(out / "counter_tb.vvp"), f"+cases={stimulus}"], out / "counter_tb.log")
    sys.stdout.write("".join(line + "\n" for line in text.splitlines() if line.startswith("FAIL")))
    main_figures = figures(text, ["cases", "checks", "failures"], out / "counter_tb.log")

    # RESET TESTBENCH
    run(["iverilog", "-g2012", "-o", str(out / "reset_tb.vvp"), str(HERE / "reset_tb.sv"), str(rtl)],
        out / "compile_reset_tb.log")
    text = run(["vvp", "-n", str(out / "reset_tb.vvp")], out / "reset_tb.log")
    sys.stdout.write("".join(line + "\n" for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))))
    reset_figures = figures(text, ["reset_samples", "reset_unknowns", "reset_failures"], out / "reset_tb.log")
    if main_figures["checks"] == 0 or reset_figures["reset_samples"] == 0:
        raise BenchError("a testbench made no comparison")

    print(f"failures = {main_figures['failures'] + reset_figures['reset_failures']}")
    print(f"checks = {main_figures['checks']}")
    print(f"reset_unknowns = {reset_figures['reset_unknowns']}")
    print(f"cases = {main_figures['cases']}")
    print(f"reset_samples = {reset_figures['reset_samples']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"counter bench: {error}", file=sys.stderr)
        sys.exit(1)
