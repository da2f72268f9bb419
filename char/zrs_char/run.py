"""Running the decks and measuring their tables."""

import concurrent.futures
import os
import subprocess
import time

from . import deck, waves

OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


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


def run_deck(folder, text, pdk_root):
    """Run one deck in its own folder with one thread; return its wall time."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(pdk_root))
    with open(os.path.join(folder, "arc.sp"), "w") as handle:
        handle.write(text)
    began = time.monotonic()
    with open(os.path.join(folder, "ngspice.txt"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "arc.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode} in {folder}")
    return time.monotonic() - began


def measure_arc(folder, cell, arc, columns, points, low, high):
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
            raise RunError(f"{cell['name']} {source} to {target}, start {start} V, ramp {ramp} s, load {load} F: {error}") from error
        output_rises = rising_input == positive
        edge = "rise" if output_rises else "fall"
        tables.setdefault(f"cell_{edge}", {})[(ramp, load)] = delay
        tables.setdefault(f"{edge}_transition", {})[(ramp, load)] = slew
        for pin in (source, complement):
            capacitance[pin].append(abs(waves.charge(data["time"], data[f"i_{pin}"])) / (high - low))
    return tables, {pin: sum(values) / len(values) for pin, values in capacitance.items()}


def characterise(config, corner, root, pdk_root, jobs=None, log=print):
    """Run every arc of every cell at one corner, one ngspice process an arc."""
    library = config["library"]
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    tasks = []
    for cell in config["cell"]:
        netlists = [os.path.join(root, library["netlist"].format(cell=name))
                    for name in [cell["name"]] + cell.get("netlists", [])]
        for path in netlists:
            if not os.path.exists(path):
                raise RunError(f"no extracted netlist {path}")
        for arc in cell.get("arcs", []):
            text, columns, points = deck.arc_deck(cell, corner, library, models, netlists, arc)
            folder = os.path.join(root, "build", "char", corner["name"], f"{cell['name']}-{arc['from']}-{arc['to']}")
            tasks.append((cell, arc, folder, text, columns, points))

    count = jobs or workers()
    times = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(run_deck, folder, text, pdk_root) for _, _, folder, text, _, _ in tasks]
        for future in futures:
            times.append(future.result())
    if times:
        log(f"char: {corner['name']}: {len(times)} ngspice runs on {count} workers, mean {sum(times) / len(times):.1f} s a run")

    results = {}
    for cell, arc, folder, _, columns, points in tasks:
        low, high = deck.input_levels(cell, corner["vdd"])
        tables, capacitance = measure_arc(folder, cell, arc, columns, points, low, high)
        entry = results.setdefault(cell["name"], {"arcs": {}, "capacitance": {}})
        entry["arcs"][(arc["from"], arc["to"])] = tables
        for pin, value in capacitance.items():
            entry["capacitance"].setdefault(pin, []).append(value)
    return results, times
