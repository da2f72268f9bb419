"""Running the decks and measuring their tables."""

import concurrent.futures
import os
import re
import shutil
import subprocess
import time

from . import deck, waves
from .files import shown

OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
LOG = "ngspice.txt"

# ngspice log lines that fail a run
ERROR_LINE = re.compile(r"^\s*error|error:|tstop is invalid|could not find|unknown subckt|not found|no such vector"
                        r"|aborted|no simulations run|interrupted|timestep too small|singular matrix"
                        r"|stepping failed|fatal", re.IGNORECASE)
WARNING_LINE = re.compile(r"^\s*warning", re.IGNORECASE)
DONE_LINE = re.compile(r"^ngspice-\d+ done$")

# Warnings that are harmless here. The kit's MOS subcircuits carry m on their .subckt line,
# and no deck sets m. Any other warning fails the run until it is judged and added here.
HARMLESS_WARNINGS = ["Warning: m=xx on .subckt line will override multiplier m hierarchy!"]


class RunError(Exception):
    """An ngspice run that failed or wrote nothing usable."""


def workers():
    """Workers counted from the cores this process may use."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def spiceinit(pdk_root):
    osdi = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = [f"osdi '{osdi}/{model}'" for model in OSDI_MODELS]
    return "\n".join(lines + ["set num_threads=1", "set ngbehavior=hsa"]) + "\n"


def log_errors(path):
    """Every line of an ngspice log that fails the run, with its line number."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RunError(f"{shown(path)}: {error.strerror}") from error
    errors = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if ERROR_LINE.search(text) or (WARNING_LINE.match(text) and text not in HARMLESS_WARNINGS):
            errors.append((number, text))
    if not errors and not any(DONE_LINE.match(line.strip()) for line in lines):
        errors.append((len(lines), "the log ends before ngspice's done line"))
    return errors


def run_deck(folder, text, pdk_root):
    """Run one deck in its own emptied folder with one thread; return its wall time."""
    # Empty the folder first, so that no wave file of an earlier run can stand in for a missing one
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(pdk_root))
    with open(os.path.join(folder, "arc.sp"), "w") as handle:
        handle.write(text)
    began = time.monotonic()
    path = os.path.join(folder, LOG)
    with open(path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "arc.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    errors = log_errors(path)
    exited = f"ngspice exited with {result.returncode}: " if result.returncode != 0 else ""
    if errors:
        number, line = errors[0]
        more = f" (and {len(errors) - 1} more error lines)" if len(errors) > 1 else ""
        raise RunError(f"{exited}{shown(path)}:{number}: {line}{more}")
    if result.returncode != 0:
        raise RunError(f"{exited}{shown(path)} holds no error line")
    return time.monotonic() - began


def measure_arc(folder, arc, columns, points, low, high):
    """Delay and transition tables of one arc, and the charge per volt of each switched input."""
    source = arc["from"]
    complement = columns[1]
    target = arc["to"]
    positive = arc["sense"] == "positive"
    tables = {}
    capacitance = {source: [], complement: []}
    for start, ramp, load in points:
        path = os.path.join(folder, deck.run_name(start, ramp, load))
        try:
            data = waves.read_table(path, columns)
            rising_input = start == f"{low:.6g}"
            levels = (low, high) if rising_input else (high, low)
            delay = waves.delay(data["time"], data[source], data[target], levels)
            slew = waves.transition(data["time"], data[target])
        except waves.WaveError as error:
            raise RunError(f"start {start} V, ramp {ramp} s, load {load} F: {error}") from error
        output_rises = rising_input == positive
        edge = "rise" if output_rises else "fall"
        tables.setdefault(f"cell_{edge}", {})[(ramp, load)] = delay
        tables.setdefault(f"{edge}_transition", {})[(ramp, load)] = slew
        for pin in (source, complement):
            capacitance[pin].append(abs(waves.charge(data["time"], data[f"i_{pin}"])) / (high - low))
    return tables, {pin: sum(values) / len(values) for pin, values in capacitance.items()}


def run_arc(task, pdk_root):
    """Run one arc's deck and measure its tables; return them with the run's wall time."""
    seconds = run_deck(task["folder"], task["text"], pdk_root)
    low, high = deck.input_levels(task["cell"], task["corner"]["vdd"])
    tables, capacitance = measure_arc(task["folder"], task["arc"], task["columns"], task["points"], low, high)
    return tables, capacitance, seconds


def arc_name(task):
    return f"{task['corner']['name']} {task['cell']['name']} {task['arc']['from']} to {task['arc']['to']}"


def say(message):
    print(message, flush=True)


def characterise(config, corner, root, pdk_root, jobs=None, log=say):
    """Run every arc of every cell at one corner, one ngspice process an arc, and report each arc as it ends."""
    library = config["library"]
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    tasks = []
    for cell in config["cell"]:
        netlists = [os.path.join(root, library["netlist"].format(cell=name))
                    for name in [cell["name"]] + cell.get("netlists", [])]
        for path in netlists:
            if not os.path.exists(path):
                raise RunError(f"no extracted netlist {shown(path)}")
        for arc in cell.get("arcs", []):
            text, columns, points = deck.arc_deck(cell, corner, library, models, netlists, arc)
            folder = os.path.join(run_folder(root), corner["name"], f"{cell['name']}-{arc['from']}-{arc['to']}")
            tasks.append({"cell": cell, "arc": arc, "corner": corner, "folder": folder, "text": text,
                          "columns": columns, "points": points})

    # Run the arcs, and start no new one once an arc has failed
    count = jobs or workers()
    outcomes = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=count) as pool:
        futures = {pool.submit(run_arc, task, pdk_root): number for number, task in enumerate(tasks)}
        for future in concurrent.futures.as_completed(futures):
            number = futures[future]
            task = tasks[number]
            if future.cancelled():
                continue
            try:
                outcomes[number] = future.result()
            except (RunError, waves.WaveError, OSError, ValueError) as error:
                failures.append((number, error))
                log(f"char: {arc_name(task)}: failed")
                for other in futures:
                    other.cancel()
                continue
            log(f"char: {arc_name(task)}: {len(task['points'])} transients in {outcomes[number][2]:.1f} s "
                f"({len(outcomes)} of {len(tasks)} arcs)")
    if failures:
        failures.sort(key=lambda failure: failure[0])
        number, error = failures[0]
        skipped = len(tasks) - len(outcomes) - len(failures)
        rest = f"; {count_of(len(failures) - 1, 'more arc')} failed" if len(failures) > 1 else ""
        rest += f"; {count_of(skipped, 'arc')} not run" if skipped else ""
        raise RunError(f"{arc_name(tasks[number])}: {error}{rest}")

    # Gather the tables in the settings' order
    results = {}
    times = []
    for number, task in enumerate(tasks):
        tables, capacitance, seconds = outcomes[number]
        times.append(seconds)
        entry = results.setdefault(task["cell"]["name"], {"arcs": {}, "capacitance": {}})
        entry["arcs"][(task["arc"]["from"], task["arc"]["to"])] = tables
        for pin, value in capacitance.items():
            entry["capacitance"].setdefault(pin, []).append(value)
    if times:
        log(f"char: {corner['name']}: {len(times)} ngspice runs on {count} workers, "
            f"mean {sum(times) / len(times):.1f} s a run")
    return results, times


def count_of(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def run_folder(root):
    return os.path.join(root, "build", "char")
