import math
import shutil
import subprocess
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from mixdac import post, sequence
from mixdac.post import RecordError

SOURCES = [Path(__file__).resolve().parents[2] / "model" / name for name in ("channel_model.sv", "model_bench.sv")]
CLOCK = 200e6
LINES = sequence.LINES
STEP_PS = 50
TIME_LIMIT = 900


@dataclass
class Parameters:
    conductance: list            # G(N), N = 0 .. 13 (S)
    gate_load: list              # C_g(N) of the core (F)
    delay_on: list               # per line (s)
    delay_off: list
    sign_rise: float
    sign_fall: float
    coupling: float              # C_ac (F)
    gate_stray: float            # gate load outside the core (F)
    slice_gds: float             # one unit's output conductance (S)
    switch_on: float             # commutator on-resistance (ohm)
    feedback_r: float
    feedback_c: float
    input_c: float               # C_bb
    ota_gain: float
    ota_pole1: float             # rad/s
    ota_pole2: float = 0.0       # rad/s, 0 for a single pole
    gate_delay: float = 0.0      # gate to the units' current (s)
    x_coupling: float = 0.0      # gate to x, every unit (F)
    edge_rise: list = field(default_factory=lambda: [0.0] * 4)   # charge per volt at a sign edge (F)
    edge_fall: list = field(default_factory=lambda: [0.0] * 4)
    source_r: float = 0.0        # rf source resistance (ohm)

    def check(self):
        lengths = {"conductance": LINES + 1, "gate_load": LINES + 1, "delay_on": LINES, "delay_off": LINES,
                   "edge_rise": 4, "edge_fall": 4}
        for name, length in lengths.items():
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (length,):
                raise RecordError(f"parameter {name} needs {length} values, got {values.size}")
        for item in fields(self):
            values = np.atleast_1d(np.asarray(getattr(self, item.name), dtype=float))
            if not np.all(np.isfinite(values)):
                raise RecordError(f"parameter {item.name} is not finite")
        delays = np.concatenate([self.delay_on, self.delay_off, [self.sign_rise, self.sign_fall]])
        if np.any(delays < 0) or np.any(delays >= 0.5 / CLOCK):
            raise RecordError("every edge delay must lie within half a clock period after its edge")
        for name in ("coupling", "feedback_r", "feedback_c", "input_c", "ota_gain", "ota_pole1"):
            if getattr(self, name) <= 0:
                raise RecordError(f"parameter {name} must be positive")
        for name in ("gate_stray", "slice_gds", "switch_on", "ota_pole2"):
            if getattr(self, name) < 0:
                raise RecordError(f"parameter {name} must not be negative")
        # heun's step is stable to about 2 and accurate well below 1
        if max(self.ota_pole1, self.ota_pole2) * STEP_PS * 1e-12 > 0.5:
            raise RecordError("an ota pole lies beyond what the model's time step integrates")

    def write(self, path):
        self.check()
        lines = []
        for item in fields(self):
            values = np.atleast_1d(np.asarray(getattr(self, item.name), dtype=float))
            lines.append(item.name + " " + " ".join(f"{value:.9e}" for value in values))
        Path(path).write_text("\n".join(lines) + "\n")


@dataclass
class Plan:
    words: list
    tones: list = field(default_factory=lambda: [(post.HARMONICS[name], post.SIDES[name] * offset, 10e-3)
                                                 for name, offset in post.THREE_TONES.items()])
    settle: float = post.SETTLE
    record: float = post.RECORD
    sample: float = 1e-9
    # the word starts a clock period before its first code, which then sits
    # where the channel benches' sequencer puts it
    lead: float = post.FIRST_CODE - 1 / CLOCK

    def write(self, path):
        if not self.words:
            raise RecordError("the run plan has no tuning word")
        for word in self.words:
            sequence.check_word(word)
        for harmonic, offset, level in self.tones:
            cycles = abs(offset) * self.record
            if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
                raise RecordError(f"the tone at {harmonic} LO + {offset:g} Hz is not on a bin of the record")
        if not 0 <= self.lead < self.settle:
            raise RecordError("the word must start after the tones and before the record")
        lines = [f"settle {self.settle:.9e}", f"record {self.record:.9e}", f"sample {self.sample:.9e}",
                 f"lead {self.lead:.9e}"]
        lines += [f"tone {harmonic} {offset:.9e} {level:.9e}" for harmonic, offset, level in self.tones]
        lines += [f"word {word}" for word in self.words]
        Path(path).write_text("\n".join(lines) + "\n")


    def first_code(self):
        """Time of the first code in the tones' time, as the floor takes it."""
        return self.lead + 1 / CLOCK


def lo_frequency(word):
    return word * CLOCK / 2 ** sequence.PHASE_BITS


def _run(command, directory, log, time_limit):
    try:
        with open(log, "a") as handle:
            done = subprocess.run(command, cwd=directory, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=time_limit)
    except FileNotFoundError:
        raise RecordError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RecordError(f"{command[0]} ran past {time_limit} s") from None
    if done.returncode != 0:
        raise RecordError(f"{' '.join(map(str, command[:2]))} failed with {done.returncode}; see {log}")


def build(directory, simulator="verilator", step_ps=STEP_PS):
    """Compile the model and its bench; return the command that runs it."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    log = directory / "model_build.log"
    log.write_text("")
    sources = [str(path) for path in SOURCES]
    if simulator == "verilator":
        objects = directory / "model_obj"
        shutil.rmtree(objects, ignore_errors=True)
        _run(["verilator", "--binary", "--timing", "--sched-zero-delay", "-j", "1", "-O3", "--top-module",
              "model_bench", f"-GSTEP_PS={step_ps}", "-Mdir", str(objects), "-o", "model_bench"] + sources,
             directory, log, TIME_LIMIT)
        return [str(objects / "model_bench")]
    if simulator == "icarus":
        image = directory / "model_bench.vvp"
        _run(["iverilog", "-g2012", "-s", "model_bench", f"-Pmodel_bench.STEP_PS={step_ps}", "-o", str(image)]
             + sources, directory, log, TIME_LIMIT)
        return ["vvp", "-n", str(image)]
    raise RecordError(f"no simulator {simulator}")


def simulate(command, parameters, plan, directory, name="model"):
    """Run the built model on a plan; return {word: (time, output)} of the record windows."""
    directory = Path(directory)
    parameter_file, plan_file, record = (directory / f"{name}_{part}" for part in ("parameters.txt", "plan.txt", "record.txt"))
    parameters.write(parameter_file)
    plan.write(plan_file)
    if record.exists():
        record.unlink()
    log = directory / f"{name}.log"
    log.write_text("")
    _run(command + [f"+parameters={parameter_file}", f"+plan={plan_file}", f"+record={record}"],
         directory, log, TIME_LIMIT)
    text = log.read_text(errors="replace")
    if "fatal" in text.lower() or "error" in text.lower():
        raise RecordError(f"the model stopped with an error; see {log}")
    return read_record(record, plan)


def read_record(path, plan):
    """Per-word output records, each checked against the plan's window."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["ftw", "time", "baseband"]:
        raise RecordError(f"{path} has no header line 'ftw time baseband'")
    try:
        data = np.array([[float(token) for token in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise RecordError(f"{path} holds a line that is not three numbers") from None
    if data.ndim != 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise RecordError(f"{path} is not a table of three finite columns")

    expected = int(round(plan.record / plan.sample))
    result = {}
    for word in plan.words:
        rows = data[data[:, 0] == word]
        if len(rows) != expected:
            raise RecordError(f"{path} holds {len(rows)} samples of word {word}, expected {expected}")
        time = rows[:, 1]
        if np.any(np.diff(time) <= 0) or abs(time[0] - plan.settle) > plan.sample:
            raise RecordError(f"{path}: the samples of word {word} do not cover the record window")
        result[word] = (time, rows[:, 2])
    return result


def tone_figures(record, plan):
    """Gain of the wanted tone and rejection of the others, for each word, read jointly with the plan's products."""
    figures = {}
    tones = {index: abs(offset) for index, (_, offset, _) in enumerate(plan.tones)}
    for word, (time, output) in record.items():
        products = post.plan_products(lo_frequency(word), [offset for _, offset, _ in plan.tones])
        levels = post.tone_levels(time, output, plan.settle, plan.settle + plan.record, tones, products)
        levels = [levels[index] / level for index, (_, _, level) in enumerate(plan.tones)]
        if levels[0] <= 0:
            raise RecordError(f"word {word} has no wanted tone at its output")
        entry = {"gain_db": 20 * math.log10(levels[0])}
        for (harmonic, _, _), level in zip(plan.tones[1:], levels[1:]):
            entry[f"hr{harmonic}_db"] = 20 * math.log10(levels[0] / level) if level > 0 else math.inf
        figures[word] = entry
    return figures
