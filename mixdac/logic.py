import os
import re
import shutil
import subprocess
import sys
import tempfile

from mixdac import vectors

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "sequencer.sv")
TIMEOUT = 600

# testbench top, whether it reads the vectors, and the figures that it prints
BENCHES = (
    ("sequencer_tb", True, ("failures", "compared")),
    ("sequencer_reset", False, ("unknown_outputs", "sampled")),
)
FIGURES = ("failures", "compared", "unknown_outputs")


class BenchError(Exception):
    pass


def read_figures(text, names):
    """Integer figures printed as 'name = N', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=(.*)$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\s*\d+\s*", value):
            raise BenchError(f"garbled figure line: {line.strip()!r}")
        if name in found:
            raise BenchError(f"{name} is printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no figure line for " + ", ".join(missing))
    return found


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on the PATH")
    return path


def execute(command, log_path, label):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{label} took longer than {TIMEOUT} s")
    with open(log_path, "w") as log:
        log.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-10:]
        raise BenchError(f"{label} failed (exit {result.returncode}):\n" + "\n".join(tail))
    return result.stdout


def compile_bench(sources, top, program, log_path):
    if os.path.exists(program):
        os.remove(program)
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", program] + list(sources)
    execute(command, log_path, f"iverilog of {top}")
    if not os.path.isfile(program):
        raise BenchError(f"iverilog wrote no {program}")


def run_bench(program, arguments, log_path, label):
    return execute([tool("vvp"), "-n", program] + list(arguments), log_path, label)


def run(directory):
    vector_path = os.path.join(directory, "sequencer.vectors")
    if os.path.exists(vector_path):
        os.remove(vector_path)
    vectors.write_vectors(vector_path, command="python3 -m mixdac.logic")

    figures = {}
    for top, reads_vectors, names in BENCHES:
        source = os.path.join(ROOT, "benches", top + ".sv")
        program = os.path.join(directory, top + ".vvp")
        arguments = ["+vectors=" + vector_path] if reads_vectors else []
        compile_bench([RTL, source], top, program, os.path.join(directory, top + ".compile.log"))
        output = run_bench(program, arguments, os.path.join(directory, top + ".log"), top)
        for line in output.splitlines():
            if not re.match(r"\s*\w+\s*=", line) and "$finish" not in line:
                print(line, file=sys.stderr)
        figures.update(read_figures(output, names))

    # a reset test that samples nothing proves nothing
    if figures["sampled"] < 1:
        raise BenchError("the reset test sampled no outputs")
    return {name: figures[name] for name in FIGURES}


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    try:
        if directory:
            figures = run(directory)
        else:
            with tempfile.TemporaryDirectory(prefix="sequencer.") as scratch:
                figures = run(scratch)
    except (BenchError, OSError, ValueError) as error:
        print(f"mixdac.logic: error: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
