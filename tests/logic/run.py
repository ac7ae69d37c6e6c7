"""Search logic bench and reset test in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/cap_search.sv")
HERE = Path(__file__).resolve().parent

# Testbench and the figure it prints
BENCHES = (("cap_search_tb", "failures"), ("cap_search_reset_tb", "unknown_outputs"))


class BenchError(Exception):
    """A testbench that did not compile, did not run or printed no result."""


def result(text, name):
    """The count that a testbench printed once as 'name = N'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.M)
    if not found:
        raise BenchError(f"the simulation printed no '{name} = N' line")
    if len(found) > 1:
        raise BenchError(f"the simulation printed '{name}' {len(found)} times")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def figure_line(line, names):
    """True for a line that prints one of the figures."""
    return any(re.match(rf"^\s*{re.escape(name)}\s*=", line) for name in names)


def simulate(bench, name, folder):
    """Compile the tree's RTL with one testbench, run it and return its figure."""
    image = folder / f"{bench}.vvp"
    print(f"logic: compiling {RTL} with {bench}", flush=True)
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(HERE / f"{bench}.sv")],
                           capture_output=True, text=True)
    (folder / f"{bench}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not image.exists():
        raise BenchError(f"{bench} did not compile:\n{built.stdout}{built.stderr}")

    print(f"logic: running {bench}", flush=True)
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    text = ran.stdout + ran.stderr
    (folder / f"{bench}.log").write_text(text)
    names = [figure for _, figure in BENCHES]
    for line in text.splitlines():
        if not figure_line(line, names):
            print(f"  {line}", flush=True)
    if ran.returncode != 0:
        raise BenchError(f"{bench} stopped with exit code {ran.returncode}")
    return result(text, name)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for bench, name in BENCHES:
            figures[name] = simulate(bench, name, folder)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr, flush=True)
        return 1

    # Print the figures
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
