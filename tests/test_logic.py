import os
import shutil
import subprocess
import sys

import pytest

from mixdac import logic, vectors

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "sequencer.sv")
BENCH = os.path.join(ROOT, "benches", "sequencer_tb.sv")
RESET = os.path.join(ROOT, "benches", "sequencer_reset.sv")
LATENCY = 4

# a sequencer whose sign line is never known
UNKNOWN_SIGN = """`timescale 1ns / 1ps
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] ftw,
    output logic [12:0] therm,
    output logic        sign
);
  assign therm = '0;
  assign sign  = 1'bx;
endmodule
"""


def run_logic(tree, directory, **extra):
    env = dict(os.environ, SIGNOFF_DIR=str(directory), **extra)
    return subprocess.run([sys.executable, "-m", "mixdac.logic"], cwd=tree, env=env,
                          capture_output=True, text=True, timeout=600)


def simulate(tmp_path, sources, top, arguments=()):
    program = str(tmp_path / (top + ".vvp"))
    logic.compile_bench(sources, top, program, str(tmp_path / (top + ".compile.log")))
    return logic.run_bench(program, list(arguments), str(tmp_path / (top + ".log")), top)


def bench_figures(tmp_path, rtl, vector_path):
    output = simulate(tmp_path, [rtl, BENCH], "sequencer_tb", ["+vectors=" + str(vector_path)])
    return logic.read_figures(output, ("failures", "compared")), output


def reset_figures(tmp_path, rtl):
    output = simulate(tmp_path, [rtl, RESET], "sequencer_reset")
    return logic.read_figures(output, ("unknown_outputs", "sampled"))


def mutant(tmp_path, old, new):
    with open(RTL) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "mutant.sv"
    path.write_text(text.replace(old, new))
    return str(path)


def test_read_figures():
    text = ("retune from 4443 to 8192 checked at row 5764\nfailures = 0\ncompared = 8369\n"
            "benches/sequencer_tb.sv:151: $finish called at 41846000 (1ps)\n")
    assert logic.read_figures(text, ("failures", "compared")) == {"failures": 0, "compared": 8369}
    assert logic.read_figures("compared=12\nfailures=3\n", ("failures", "compared")) == {"failures": 3, "compared": 12}


@pytest.mark.parametrize("text", ["", "compared = 8369\n", "failures: 0\ncompared = 8369\n"])
def test_missing_figure(text):
    with pytest.raises(logic.BenchError):
        logic.read_figures(text, ("failures", "compared"))


@pytest.mark.parametrize("line", ["failures = x", "failures = 1.5", "failures = -1", "failures =",
                                  "failures = 3 cycles", "failures = 0\nfailures = 0"])
def test_garbled_figure(line):
    with pytest.raises(logic.BenchError):
        logic.read_figures(line + "\ncompared = 8369\n", ("failures", "compared"))


def test_real_bench(tmp_path):
    result = run_logic(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = logic.read_figures(result.stdout, logic.FIGURES)
    assert figures == {"failures": 0, "compared": len(vectors.rows()) + LATENCY, "unknown_outputs": 0}
    assert "retune from 4443 to 8192 checked" in result.stderr
    for name in ("sequencer.vectors", "sequencer_tb.vvp", "sequencer_reset.vvp", "sequencer_tb.log"):
        assert (tmp_path / name).is_file()


def test_late_carry_fault(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("rtl", "mixdac", "tests/faults"):
        shutil.copytree(os.path.join(ROOT, folder), tree / folder)
    os.makedirs(tree / "benches")
    for name in ("sequencer_tb.sv", "sequencer_reset.sv"):
        shutil.copy(os.path.join(ROOT, "benches", name), tree / "benches")
    with open(tree / "tests/faults/sequencer_late_carry.patch") as patch:
        subprocess.run(["patch", "-p1"], stdin=patch, cwd=tree, check=True, capture_output=True)

    run = tmp_path / "run"
    run.mkdir()
    result = run_logic(tree, run)
    assert result.returncode == 0, result.stderr
    figures = logic.read_figures(result.stdout, logic.FIGURES)
    assert figures["failures"] > 0
    assert figures["compared"] == len(vectors.rows()) + LATENCY


def test_one_wrong_vector(tmp_path):
    path = tmp_path / "sequencer.vectors"
    vectors.write_vectors(path)
    lines = path.read_text().splitlines()
    comments = sum(line.startswith("#") for line in lines)

    # a sign flipped in the 25 MHz segment
    row = [row[:2] for row in vectors.rows()].index((1, 8192)) + 4
    fields = lines[comments + row].split()
    assert fields[:2] == ["1", "8192"] and fields[3] == "1"
    fields[3] = "1" if fields[3] == "0" else "0"
    lines[comments + row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")

    figures, output = bench_figures(tmp_path, RTL, path)
    assert figures == {"failures": 1, "compared": len(vectors.rows()) + LATENCY}
    assert f"cycle {row + LATENCY} (row {row}, ftw 8192)" in output


def test_retune_missing(tmp_path):
    path = tmp_path / "sequencer.vectors"
    segments = [segment for segment in vectors.SEGMENTS if not segment.name.startswith("retune")]
    vectors.write_vectors(path, segments)
    figures, output = bench_figures(tmp_path, RTL, path)
    assert figures["failures"] == 1
    assert "no change from 4443 to 8192" in output


def test_garbled_vector(tmp_path):
    path = tmp_path / "sequencer.vectors"
    path.write_text("0 1638 0000000000000 0\n1 1638 00000000x0000 0\n")
    with pytest.raises(logic.BenchError):
        bench_figures(tmp_path, RTL, path)


def test_unknown_output_fails(tmp_path):
    stub = tmp_path / "stub.sv"
    stub.write_text(UNKNOWN_SIGN)
    vector_path = tmp_path / "sequencer.vectors"
    vectors.write_vectors(vector_path)

    figures, _ = bench_figures(tmp_path, str(stub), vector_path)
    assert figures["failures"] == figures["compared"] > 1000
    figures = reset_figures(tmp_path, str(stub))
    assert figures["unknown_outputs"] == figures["sampled"] > 0


@pytest.mark.parametrize("old, new", [
    # outputs launched on the rising edge
    ("always_ff @(negedge clk or negedge rst_n)", "always_ff @(posedge clk or negedge rst_n)"),
    # the sign taken from the wrong phase bit
    ("sign_table  <= phase[15];", "sign_table  <= phase[14];"),
    # a changed word no longer reloads the start phase
    ("wire reload = !armed || ftw_q != word;", "wire reload = !armed;"),
])
def test_bench_catches(tmp_path, old, new):
    vector_path = tmp_path / "sequencer.vectors"
    vectors.write_vectors(vector_path)
    figures, _ = bench_figures(tmp_path, mutant(tmp_path, old, new), vector_path)
    assert figures["failures"] > 0


def test_reset_test_passes(tmp_path):
    figures = reset_figures(tmp_path, RTL)
    assert figures["unknown_outputs"] == 0 and figures["sampled"] > 100


def test_reset_test_catches_synchronous_reset(tmp_path):
    rtl = mutant(tmp_path, "always_ff @(negedge clk or negedge rst_n)", "always_ff @(negedge clk)")
    figures = reset_figures(tmp_path, rtl)
    assert 0 < figures["unknown_outputs"] < 14 * figures["sampled"]


def test_missing_tool(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run_logic(ROOT, tmp_path, PATH=str(empty))
    assert result.returncode != 0
    assert "iverilog is not on the PATH" in result.stderr
    assert "failures" not in result.stdout


def test_compile_failure(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n  initial $display(\nendmodule\n")
    with pytest.raises(logic.BenchError):
        simulate(tmp_path, [str(broken)], "broken")


def test_run_failure(tmp_path):
    fatal = tmp_path / "fatal.sv"
    fatal.write_text('module fatal;\n  initial $fatal(1, "stopped");\nendmodule\n')
    with pytest.raises(logic.BenchError):
        simulate(tmp_path, [str(fatal)], "fatal")
