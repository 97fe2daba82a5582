"""Decimator benches in Icarus: bit-exact words against the sinc3 taps, and words through a reset."""

import argparse
import os
import re
import subprocess
import sys

SOURCES = ["rtl/sinc3.sv", "model/rufsdm_model.sv"]
BENCHES = [("decim_tb", ["failures"]), ("decim_reset_tb", ["unknown_outputs", "reset_failures"])]
TIMEOUT_S = 600


class RunError(RuntimeError):
    pass


def figure(log, bench, name):
    """The count that a bench printed as 'name = N', once, after which it reached its end."""
    if not re.search(rf"^{bench} finished$", log, re.MULTILINE):
        raise RunError(f"{bench} did not reach its end")
    found = re.findall(rf"^{name}\s*=(.*)$", log, re.MULTILINE)
    if len(found) != 1:
        raise RunError(f"{bench} printed {name} {len(found)} times")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise RunError(f"{bench} printed {name} = {value!r}")
    return int(value)


def tool(command, log_path, folder):
    try:
        with open(log_path, "w") as handle:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RunError(f"{command[0]} ran past {TIMEOUT_S} s, see {log_path}") from None
    if result.returncode != 0:
        raise RunError(f"{command[0]} failed (exit {result.returncode}), see {log_path}")
    with open(log_path) as handle:
        return handle.read()


def run(root, folder, bench, names):
    image = os.path.join(folder, f"{bench}.vvp")
    sources = [os.path.join(root, path) for path in SOURCES + [f"bench/{bench}.sv"]]
    tool(["iverilog", "-g2012", "-I", os.path.join(root, "bench"), "-s", bench, "-o", image, *sources], os.path.join(folder, f"{bench}_build.log"), folder)
    log = tool(["vvp", "-n", image], os.path.join(folder, f"{bench}.log"), folder)
    return {name: figure(log, bench, name) for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="folder for the builds and logs when SIGNOFF_DIR is unset")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or args.out
    if not folder:
        print("decim: set SIGNOFF_DIR or give --out", file=sys.stderr)
        return 1

    figures = {}
    try:
        os.makedirs(folder, exist_ok=True)
        for bench, names in BENCHES:
            figures.update(run(os.getcwd(), os.path.abspath(folder), bench, names))
    except (OSError, RunError) as error:
        print(f"decim: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
