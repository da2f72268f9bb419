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


def edge_energy(times, supply, vdd, load, sharers):
    """Internal energy of one output edge: the energy that the cell's own VDD delivers from the input edge
    to the end of the run beyond its settled current, shared equally among the outputs that the input
    switches, less half the output's load times VDD squared, which OpenSTA adds as switching power."""
    if sharers < 1:
        raise ValueError(f"an edge is shared among {sharers} outputs")
    drawn = vdd * waves.drawn_charge(times, supply, deck.EDGE_START_NS * 1e-9)
    return drawn / sharers - 0.5 * load * vdd ** 2


def measure_arc(folder, arc, columns, points, low, high, vdd, sharers, sides=0):
    """Delay, transition and internal energy tables of one arc, and the charge per volt of each switched input.
    With side states, each point takes the run of the side state with the longest delay."""
    source = arc["from"]
    complement = columns[1]
    target = arc["to"]
    positive = arc["sense"] == "positive"
    tables = {}
    capacitance = {source: [], complement: []}
    for start, ramp, load in points:
        rising_input = start == f"{low:.6g}"
        levels = (low, high) if rising_input else (high, low)
        slowest = None
        for side in range(sides) if sides else [None]:
            path = os.path.join(folder, deck.run_name(start, ramp, load, side))
            state = "" if side is None else f"side state {side}, "
            try:
                data = waves.read_table(path, columns)
                delay = waves.delay(data["time"], data[source], data[target], levels)
                slew = waves.transition(data["time"], data[target])
                energy = edge_energy(data["time"], data[deck.SUPPLY_COLUMN], vdd, float(load), sharers)
            except waves.WaveError as error:
                raise RunError(f"{state}start {start} V, ramp {ramp} s, load {load} F: {error}") from error
            for pin in (source, complement):
                capacitance[pin].append(abs(waves.charge(data["time"], data[f"i_{pin}"])) / (high - low))
            if slowest is None or delay > slowest[0]:
                slowest = (delay, slew, energy)
        delay, slew, energy = slowest
        output_rises = rising_input == positive
        edge = "rise" if output_rises else "fall"
        tables.setdefault(f"cell_{edge}", {})[(ramp, load)] = delay
        tables.setdefault(f"{edge}_transition", {})[(ramp, load)] = slew
        tables.setdefault(f"{edge}_power", {})[(ramp, load)] = energy
    return tables, {pin: sum(values) / len(values) for pin, values in capacitance.items()}


def measure_leakage(folder, states, vdd):
    """The static power that the cell's own VDD delivers in each state, as (state, watts)."""
    found = []
    for number, state in enumerate(states):
        path = os.path.join(folder, deck.state_name(number))
        data = waves.read_table(path, [deck.SUPPLY_COLUMN])
        if len(data["time"]) != 1:
            raise RunError(f"{shown(path)}: {len(data['time'])} samples, expected the one operating point")
        current = data[deck.SUPPLY_COLUMN][0]
        if current < 0:
            raise RunError(f"{shown(path)}: the cell's VDD takes in {-current:.4g} A at its operating point, "
                           f"where it must draw current")
        found.append((state, vdd * current))
    return found


def run_task(task, pdk_root):
    """Run one deck and measure it; return the measurements with the run's wall time."""
    seconds = run_deck(task["folder"], task["text"], pdk_root)
    vdd = task["corner"]["vdd"]
    if task["kind"] == "leakage":
        return measure_leakage(task["folder"], task["states"], vdd), seconds
    low, high = deck.input_levels(task["cell"], vdd)
    sharers = len(task["arcs"])
    measured = {(arc["from"], arc["to"]): measure_arc(task["folder"], arc, task["columns"], task["points"], low, high,
                                                      vdd, sharers, len(arc.get("sides", [])))
                for arc in task["arcs"]}
    return measured, seconds


def task_name(task):
    if task["kind"] == "leakage":
        what = "leakage"
    else:
        what = f"{task['arcs'][0]['from']} to {', '.join(arc['to'] for arc in task['arcs'])}"
    return f"{task['corner']['name']} {task['cell']['name']} {what}"


def task_size(task):
    if task["kind"] == "leakage":
        return count_of(len(task["states"]), "operating point")
    return count_of(len(task["points"]) * max(1, len(task["arcs"][0].get("sides", []))), "transient")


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
        # One deck for each switched input, which every arc from that input reads
        sources = dict.fromkeys(arc["from"] for arc in cell.get("arcs", []))
        for source in sources:
            arcs = [arc for arc in cell["arcs"] if arc["from"] == source]
            text, columns, points = deck.arc_deck(cell, corner, library, models, netlists, arcs[0])
            folder = os.path.join(run_folder(root), corner["name"], f"{cell['name']}-{source}")
            tasks.append({"kind": "arc", "cell": cell, "arcs": arcs, "corner": corner, "folder": folder, "text": text,
                          "columns": columns, "points": points})
        text, states = deck.leakage_deck(cell, corner, models, netlists)
        folder = os.path.join(run_folder(root), corner["name"], f"{cell['name']}-leakage")
        tasks.append({"kind": "leakage", "cell": cell, "corner": corner, "folder": folder, "text": text,
                      "states": states})

    # Run the decks, and start no new one once a deck has failed
    count = jobs or workers()
    outcomes = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=count) as pool:
        futures = {pool.submit(run_task, task, pdk_root): number for number, task in enumerate(tasks)}
        for future in concurrent.futures.as_completed(futures):
            number = futures[future]
            task = tasks[number]
            if future.cancelled():
                continue
            try:
                outcomes[number] = future.result()
            except (RunError, waves.WaveError, OSError, ValueError) as error:
                failures.append((number, error))
                log(f"char: {task_name(task)}: failed")
                for other in futures:
                    other.cancel()
                continue
            log(f"char: {task_name(task)}: {task_size(task)} in {outcomes[number][1]:.1f} s "
                f"({len(outcomes)} of {len(tasks)} runs)")
    if failures:
        failures.sort(key=lambda failure: failure[0])
        number, error = failures[0]
        skipped = len(tasks) - len(outcomes) - len(failures)
        rest = f"; {count_of(len(failures) - 1, 'more run')} failed" if len(failures) > 1 else ""
        rest += f"; {count_of(skipped, 'run')} not run" if skipped else ""
        raise RunError(f"{task_name(tasks[number])}: {error}{rest}")

    # Gather the tables in the settings' order
    results = {}
    times = []
    for number, task in enumerate(tasks):
        measured, seconds = outcomes[number]
        times.append(seconds)
        entry = results.setdefault(task["cell"]["name"], {"arcs": {}, "capacitance": {}, "leakage": []})
        if task["kind"] == "leakage":
            entry["leakage"] = measured
            continue
        for key, (tables, capacitance) in measured.items():
            entry["arcs"][key] = tables
            for pin, value in capacitance.items():
                entry["capacitance"].setdefault(pin, []).append(value)
    if times:
        log(f"char: {corner['name']}: {len(times)} ngspice runs on {count_of(count, 'worker')}, "
            f"mean {sum(times) / len(times):.1f} s a run")
    return results, times


def count_of(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def run_folder(root):
    return os.path.join(root, "build", "char")
