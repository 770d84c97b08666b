#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_bench.py                  search testbench and reset test under Icarus
# ----------------------------------------------------------------------------
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RTL = ["rtl/trim_search.sv"]
ENVIRONMENT = ["tb/search_environment.sv"]

# top module, sources, figures it must print
SIMULATIONS = (
    ("trim_search_tb",
     ENVIRONMENT + ["tb/trim_search_reference.sv", "tb/trim_search_tb.sv"] + RTL,
     ("mismatches", "searches")),
    ("trim_search_reset_tb",
     ENVIRONMENT + ["tb/trim_search_reset_tb.sv"] + RTL,
     ("unknown_outputs", "trim_changes")),
)

FIGURE = re.compile(r"^(\w+) = (.*)$")
COUNT = re.compile(r"^\d+$")
FAILURE = re.compile(r"^(FATAL|ERROR|Error|error)\b")


class BenchError(Exception):
    pass


def tail(text, lines=20):
    return "\n".join(text.splitlines()[-lines:])


def run(command, log_path, folder):
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    with open(log_path, "w") as log:
        log.write(result.stdout)
    return result


def parse(top, text, names):
    figures = {}
    for line in text.splitlines():
        if FAILURE.match(line):
            raise BenchError(f"{top}: {line}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name not in names:
            raise BenchError(f"{top}: unexpected figure line '{line}'")
        if not COUNT.match(value.strip()):
            raise BenchError(f"{top}: unparsed figure line '{line}'")
        if name in figures:
            raise BenchError(f"{top}: {name} printed twice")
        figures[name] = int(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{top}: no line for {', '.join(missing)}")
    return figures


def simulate(top, sources, names, folder, tools):
    image = os.path.join(folder, top + ".vvp")
    paths = [os.path.join(ROOT, source) for source in sources]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"missing source {os.path.relpath(path, ROOT)}")

    compiled = run([tools["iverilog"], "-g2012", "-s", top, "-o", image] + paths,
                   os.path.join(folder, top + ".compile.log"), folder)
    if compiled.returncode != 0 or not os.path.isfile(image):
        raise BenchError(f"{top} does not compile:\n{tail(compiled.stdout)}")

    simulated = run([tools["vvp"], "-n", image],
                    os.path.join(folder, top + ".log"), folder)
    if simulated.returncode != 0:
        raise BenchError(f"{top} ended with status {simulated.returncode}:\n"
                         f"{tail(simulated.stdout)}")

    for line in simulated.stdout.splitlines():
        if not FIGURE.match(line) and "$finish called" not in line:
            print(f"{top}: {line}", file=sys.stderr)
    return parse(top, simulated.stdout, names)


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    os.makedirs(folder, exist_ok=True)

    tools = {}
    for tool in ("iverilog", "vvp"):
        tools[tool] = shutil.which(tool)
        if not tools[tool]:
            raise BenchError(f"{tool} is not on the PATH")

    figures = {}
    for top, sources, names in SIMULATIONS:
        figures.update(simulate(top, sources, names, folder, tools))

    # A trim lost across the frame reset counts as a mismatching cycle.
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic_bench: {usage.ru_utime + usage.ru_stime:.1f} s of CPU in Icarus, "
          f"{figures['trim_changes']} cycles of lost trim in the reset test",
          file=sys.stderr)
    print(f"mismatches = {figures['mismatches'] + figures['trim_changes']}")
    print(f"searches = {figures['searches']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
