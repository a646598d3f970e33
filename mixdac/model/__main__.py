import csv
import dataclasses
import math
import os
import resource
import sys
import time
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from mixdac import floor, post
from mixdac.model import baseband, core, rnm, spice
from mixdac.post import RecordError

USAGE = "usage: python3 -m mixdac.model {lo_sweep|mix13|mix5|mix25}"

SWEEP_WORDS = np.unique(np.round(np.linspace(1638, 8192, 64)).astype(int)).tolist()
SWEEP_CURVE = "lo_sweep.csv"
# a long record puts the close-in spurs of every word many bins from the tones
SWEEP_RECORD = 320e-6
# one sample a clock period, so every image of a product about the clock aliases
# onto a product that the reader fits, and the average nulls the clock's multiples
SWEEP_SAMPLE = 1 / rnm.CLOCK
# words a model run, so that no record grows past a few tens of megabytes
SWEEP_CHUNK = 8
# a word counts in floor_48db_words when both its floors reach this
FLOOR_DB = 48.0
# the transistor decks' words, as their word tables set them
WORDS = {"mix13": 4443, "mix5": 1638, "mix25": 8192}


def cpu_seconds():
    """User and system seconds of this process and its finished child processes."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))


@contextmanager
def timed(folder, step):
    """Add the step's cpu seconds (its own and its child processes') and wall seconds to model_cpu.txt."""
    before, start = cpu_seconds(), time.time()
    yield
    with open(Path(folder) / "model_cpu.txt", "a") as handle:
        handle.write(f"{step} {cpu_seconds() - before:.1f} {time.time() - start:.1f}\n")


def signoff_paths():
    paths = {}
    for name in ("DIR", "HEADER", "NETLIST"):
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise RecordError(f"SIGNOFF_{name} is not set")
        paths[name.lower()] = Path(value)
    if not paths["dir"].is_dir():
        raise RecordError(f"SIGNOFF_DIR ({paths['dir']}) is not a folder")
    return paths


def core_run(paths):
    folder = paths["dir"]
    (folder / "staircase.table").write_text("\n".join(core.table_lines()) + "\n")
    deck = spice.write_deck(spice.BENCHES / "model_core.sp", folder, paths["header"], paths["netlist"])
    with timed(folder, "model_core"):
        spice.run(deck, folder)
    return core.fit(core.read(folder / "core_record.txt"))


def baseband_run(paths):
    folder = paths["dir"]
    deck = spice.write_deck(spice.BENCHES / "model_baseband.sp", folder, paths["header"], paths["netlist"])
    with timed(folder, "model_baseband"):
        spice.run(deck, folder)
    return baseband.fit(baseband.read(folder / "response.txt"))


def transistor_run(paths, bench, stage):
    """The bench's transistor deck, read by the post's own reader, with floors through the stage."""
    folder = paths["dir"]
    deck = spice.write_deck(spice.BENCHES / f"{bench}.sp", folder, paths["header"], paths["netlist"])
    with timed(folder, bench):
        spice.run(deck, folder)
    post.check_log((folder / f"{bench}.log").read_text(errors="replace"))
    return post.figures(bench, post.read_record(folder / "record.txt"), stage)


def parameters(core_fit, baseband_fit):
    # the core bench reads G(N) through the commutator into held inputs, so the
    # units' conductance against R_on is already in it. the model applies that
    # itself, and takes G(N) as it would be at x.
    return rnm.Parameters(
        conductance=core_fit.conductance * (1 + np.arange(rnm.LINES + 1) * baseband_fit.slice_gds * baseband_fit.switch_on),
        gate_load=core_fit.gate_load,
        delay_on=core_fit.delay_on,
        delay_off=core_fit.delay_off,
        sign_rise=core_fit.sign_rise,
        sign_fall=core_fit.sign_fall,
        coupling=baseband_fit.coupling,
        gate_stray=baseband_fit.gate_stray,
        slice_gds=baseband_fit.slice_gds,
        switch_on=baseband_fit.switch_on,
        feedback_r=baseband_fit.feedback_r,
        feedback_c=baseband_fit.feedback_c,
        input_c=baseband_fit.input_c,
        ota_gain=baseband_fit.ota_gain,
        ota_pole1=baseband_fit.ota_pole1,
        ota_pole2=baseband_fit.ota_pole2,
        source_r=post.SOURCE_R,
        gate_delay=baseband_fit.gate_delay,
        x_coupling=baseband_fit.x_coupling,
        edge_rise=core_fit.edge_rise,
        edge_fall=core_fit.edge_fall,
    )


def block_figures(core_fit, baseband_fit):
    """Figures of the block runs that the design review's weight and gate-load cases read."""
    weights = core_fit.conductance[1:] / np.arange(1, rnm.LINES + 1)
    load = core_fit.gate_load + baseband_fit.gate_stray
    attenuation = baseband_fit.coupling / (baseband_fit.coupling + load)
    return {
        "unit_gm_ms": 1e3 * abs(weights[0]),
        "weight_12_over_5": weights[11] / weights[4],
        "gate_step_12_over_5": attenuation[12] / attenuation[5],
        "ota_gain_db": 20 * math.log10(baseband_fit.ota_gain),
        "switch_on_ohm": baseband_fit.switch_on,
        "slice_gds_us": 1e6 * baseband_fit.slice_gds,
    }


def model_run(folder, model_parameters, plan, simulator, chunk=SWEEP_CHUNK):
    """Figures of every word of the plan, a chunk of words a run; each record goes once it is read."""
    folder = Path(folder)
    with timed(folder, f"model_build_{simulator}"):
        command = rnm.build(folder, simulator)
    figures = {}
    with timed(folder, "model_run"):
        for first in range(0, len(plan.words), chunk):
            part = dataclasses.replace(plan, words=plan.words[first:first + chunk])
            record = rnm.simulate(command, model_parameters, part, folder)
            (folder / "model_record.txt").unlink()
            figures |= rnm.tone_figures(record, part)
    return figures


def worst_rejection(figures):
    """(worst HR3 or HR5 in dB, its word) over a sweep."""
    return min(((min(entry["hr3_db"], entry["hr5_db"]), word) for word, entry in figures.items()),
               key=lambda pair: pair[0])


def plan_floors(plan, stage):
    """{word: {harmonic: dB}} of an ideal staircase through the plan and the stage, sampled as the model records."""
    tones = [(harmonic, offset) for harmonic, offset, _ in plan.tones]
    return {word: floor.rejection(word, tones, plan.settle, plan.settle + plan.record, plan.first_code(),
                                  stage=stage, sample=plan.sample)
            for word in plan.words}


def floor_words(floors, level=FLOOR_DB):
    """Number of words whose lower floor is level or more."""
    return sum(min(entry.values()) >= level for entry in floors.values())


def write_curve(path, figures, floors):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ftw", "f_lo_mhz", "hr3_db", "hr5_db", "gain_db", "hr3_floor_db", "hr5_floor_db"])
        for word in sorted(figures):
            entry = figures[word]
            writer.writerow([word, f"{rnm.lo_frequency(word) / 1e6:.6f}", f"{entry['hr3_db']:.3f}",
                             f"{entry['hr5_db']:.3f}", f"{entry['gain_db']:.3f}",
                             f"{floors[word][3]:.3f}", f"{floors[word][5]:.3f}"])


def lo_sweep():
    paths = signoff_paths()
    (paths["dir"] / "model_cpu.txt").write_text("")
    core_fit = core_run(paths)
    baseband_fit = baseband_run(paths)
    plan = rnm.Plan(SWEEP_WORDS, record=SWEEP_RECORD, sample=SWEEP_SAMPLE)
    # verilator, whose build time the 64 words repay
    figures = model_run(paths["dir"], parameters(core_fit, baseband_fit), plan, "verilator")
    with timed(paths["dir"], "floors"):
        floors = plan_floors(plan, baseband.stage(baseband_fit))
    write_curve(paths["dir"] / SWEEP_CURVE, figures, floors)
    with open(paths["dir"] / "model_cpu.txt", "a") as handle:
        handle.write(f"total {cpu_seconds():.1f}\n")
    worst, word = worst_rejection(figures)
    harmonic = 3 if figures[word]["hr3_db"] <= figures[word]["hr5_db"] else 5
    top = max(figures)
    return {
        "hr_worst_db": worst,
        "hr_worst_floor_db": floors[word][harmonic],
        "hr_worst_lo_mhz": rnm.lo_frequency(word) / 1e6,
        "floor_lowest_db": min(min(entry.values()) for entry in floors.values()),
        "floor_48db_words": floor_words(floors),
        "hr3_25m_db": figures[top]["hr3_db"],
        "hr3_25m_floor_db": floors[top][3],
        "hr5_25m_db": figures[top]["hr5_db"],
        "hr5_25m_floor_db": floors[top][5],
        "gain_25m_db": figures[top]["gain_db"],
    } | block_figures(core_fit, baseband_fit)


def model_plan(bench):
    """The transistor bench's plan and window for the model, whose uniform record the same reader takes."""
    window = post.BENCHES[bench]
    tones = [(post.HARMONICS.get(name, 1), post.SIDES.get(name, 1) * offset, window.amplitude)
             for name, offset in window.tones.items()]
    return rnm.Plan([WORDS[bench]], tones=tones, settle=window.start, record=window.stop - window.start)


def model_levels(record, bench):
    window = post.BENCHES[bench]
    time, output = record[WORDS[bench]]
    products = post.plan_products(rnm.lo_frequency(WORDS[bench]), post.offsets(window))
    return post.tone_levels(time, output, window.start, window.stop, window.tones, products)


def compared(bench):
    """Transistor figures of a mixing bench, and the model's on the same plan, window and reader."""
    paths = signoff_paths()
    (paths["dir"] / "model_cpu.txt").write_text("")
    core_fit = core_run(paths)
    baseband_fit = baseband_run(paths)
    transistors = transistor_run(paths, bench, baseband.stage(baseband_fit))
    # icarus, which builds in a second for a single word
    with timed(paths["dir"], "model_build_icarus"):
        command = rnm.build(paths["dir"], "icarus")
    with timed(paths["dir"], "model_run"):
        record = rnm.simulate(command, parameters(core_fit, baseband_fit), model_plan(bench), paths["dir"])
    levels = model_levels(record, bench)
    model = {"gain_db": 20 * math.log10(levels["wanted"] / post.BENCHES[bench].amplitude)}
    for name, figure in (("third", "hr3_db"), ("fifth", "hr5_db")):
        if name in levels:
            model[figure] = 20 * math.log10(levels["wanted"] / levels[name])
    return transistors, model, block_figures(core_fit, baseband_fit)


def mix13():
    transistors, model, blocks = compared("mix13")
    return transistors | {"model_gain_db": model["gain_db"],
                          "gain_error_db": model["gain_db"] - transistors["gain_db"]} | blocks


def rejection_errors(bench):
    """Transistor figures of a three-tone bench, the model's, and the model's less the transistors'."""
    transistors, model, blocks = compared(bench)
    errors = {f"model_{name}": value for name, value in model.items()}
    for name in ("gain_db", "hr3_db", "hr5_db"):
        errors[name.replace("_db", "_error_db")] = model[name] - transistors[name]
    return transistors | errors | blocks


COMMANDS = {"lo_sweep": lo_sweep, "mix13": mix13, "mix5": lambda: rejection_errors("mix5"),
            "mix25": lambda: rejection_errors("mix25")}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        figures = COMMANDS[argv[0]]()
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise RecordError(f"figure {', '.join(bad)} is not finite")
    except RecordError as error:
        print(f"mixdac.model {argv[0]}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
