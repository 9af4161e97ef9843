"""Block runs of the column at one corner, and the model parameters taken from them."""

import math
import os
import pathlib
import re
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = pathlib.Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
KIT_NAMES = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"]
OWN_CELLS = re.compile(r"^\.include\s+spice/(bias|sh|rampnet|cmp)\.spice\s*$", re.I)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PEAK = re.compile(r"^peak_memory_kb = (\d+)$")

LSB_MV = 600.0 / 512.0
FINE_SLOPE = 37.5 / 320.0            # mV/ns, one coarse step in 32 clocks
LEVELS = {"low": 0.2375, "mid": 0.5, "top": 0.8}
SEEDS = 20
JOBS = 3                             # ngspice runs at once within one bench


class RunError(RuntimeError):
    pass


# DECKS
def kit_cells():
    cells, keep = [], False
    for line in KIT_CELLS.read_text().splitlines():
        if line.startswith(".subckt "):
            keep = line.split()[1] in KIT_NAMES
        if keep:
            cells.append(line)
            if line.startswith(".ends"):
                keep = False
    if sum(line.startswith(".subckt ") for line in cells) != len(KIT_NAMES):
        raise RunError(f"{KIT_CELLS} lacks one of {', '.join(KIT_NAMES)}")
    return cells


def expand(path, replace):
    """A deck or an included file with our cells' includes dropped and the others made absolute."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        if OWN_CELLS.match(line):
            continue
        include = INCLUDE.match(line)
        if include:
            target = replace.get(include.group(1), include.group(1))
            if target == "spice/column.spice":
                lines += expand(target, replace)
            else:
                lines.append(f".include {ROOT / target}")
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def compose(deck, folder, params=None, seed=None, replace=None):
    """Writes folder/run.sp: the deck on the corner's header and netlist from signoff."""
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if seed is not None:
        # fixed-seed mismatch, as signoff's header writes it for sampled rows
        header = re.sub(r"^\.param MC_MM_SWITCH=\d+", ".param MC_MM_SWITCH=1", header, flags=re.M)
        header = re.sub(r"^\.option seed=\S*", f".option seed={seed}", header, flags=re.M)
        if f".option seed={seed}" not in header or ".param MC_MM_SWITCH=1" not in header:
            raise RunError("the corner's header has no mismatch switch or seed to set")
    body = expand(deck, replace or {})
    text = "\n".join([body[0], header, f".include {os.environ['SIGNOFF_NETLIST']}", *kit_cells(), *body[1:]])
    for name, value in (params or {}).items():
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.M)
        if count != 1:
            raise RunError(f"{deck} has no single '.param {name}=' line")
    # the corner's own logic supply
    if "SIGNOFF_VDDD" in os.environ:
        text = re.sub(r"^\.param vddd=\S+$", f".param vddd={os.environ['SIGNOFF_VDDD']}", text, flags=re.M)
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice lowers the case of the netlist, sim_args included, so a co-simulation image is linked
    # into the run folder under a lower-case name, as signoff does for its own decks.
    def link(match):
        target = folder / f"cosim{link.count}.vvp"
        link.count += 1
        if target.is_symlink() or target.exists():
            target.unlink()
        target.symlink_to(match.group(1))
        return f'sim_args=["./{target.name}"]'
    link.count = 0
    text = re.sub(r'sim_args=\["([^"]+)"\]', link, text)
    (folder / "run.sp").write_text(text + "\n")
    return folder / "run.sp"


def simulate(deck, folder, expect, **options):
    """Runs one deck in its own folder and returns the figures that it printed."""
    compose(deck, folder, **options)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RunError(f"ngspice exited with {run.returncode} in {folder}")
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"{folder}/run.log: unreadable figure {line!r}") from None
    missing = [name for name in expect if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise RunError(f"{folder}/run.log: no {', '.join(missing)}")
    return figures


# BLOCK RUNS
SLICE = ["lock_error_mv", "half_step_lsb", "settle_ns", "gain1", "gain2", "trip1_mv", "trip2_mv",
         "dip1_mvns", "dip2_mvns"]
STEP = ["delay_15mv_ns", "delay_2mv_ns", "fine_delay_ns", "offset_mv"]


def block_runs(folder, seeds=0):
    """Slices at three levels, the comparator step, and the mid slice at each seed."""
    jobs = {f"slice_{name}": ("benches/model_slice.sp", SLICE, {"params": {"level": level}})
            for name, level in LEVELS.items()}
    jobs["cmp_step"] = ("benches/cmp_step.sp", STEP, {})
    for seed in range(1, seeds + 1):
        jobs[f"seed_{seed}"] = ("benches/model_slice.sp", SLICE, {"params": {"level": 0.5}, "seed": seed})
    with ThreadPoolExecutor(JOBS) as pool:
        futures = {name: pool.submit(simulate, deck, folder / name, expect, **options)
                   for name, (deck, expect, options) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def parameters(runs):
    """Model parameters, in the names of model/column_model.sv, from the nominal block runs."""
    slices = [runs[f"slice_{name}"] for name in LEVELS]
    step = runs["cmp_step"]
    fine_delay = step["fine_delay_ns"]
    charge = (step["delay_2mv_ns"] - step["delay_15mv_ns"]) / (1 / 2.0 - 1 / 15.0)
    values = {
        "settle_ns": statistics.fmean(run["settle_ns"] for run in slices),
        "lock_low_mv": runs["slice_low"]["lock_error_mv"],
        "lock_mid_mv": runs["slice_mid"]["lock_error_mv"],
        "lock_top_mv": runs["slice_top"]["lock_error_mv"],
        "gain1": statistics.fmean(run["gain1"] for run in slices),
        "gain2": statistics.fmean(run["gain2"] for run in slices),
        "half_step_lsb": statistics.fmean(run["half_step_lsb"] for run in slices),
        "fine_delay1_ns": fine_delay,
        "fine_delay2_ns": fine_delay,
        "step_delay_ns": step["delay_15mv_ns"] - charge / 15.0,
        "step_charge": charge,
    }
    for name in LEVELS:
        for k in (1, 2):
            values[f"dip{k}_{name}_mvns"] = runs[f"slice_{name}"][f"dip{k}_mvns"]
    # The slices' trips hold the fine delay at the fine slope; the static part is the offset.
    for k in (1, 2):
        trip = statistics.fmean(run[f"trip{k}_mv"] for run in slices)
        values[f"offset{k}_mv"] = trip + values[f"gain{k}"] * FINE_SLOPE * fine_delay
    return values


def offset_sigma(runs):
    """Sigma of the CMP2 trip against CMP1's on the fine ramp, over the seeded mid slices, in mV."""
    differences = [run["trip2_mv"] - run["trip1_mv"] for name, run in runs.items() if name.startswith("seed_")]
    if len(differences) < 2:
        raise RunError("fewer than two seeded slices")
    return statistics.stdev(differences)


def write_parameters(values, path):
    lines = [f"{name} {value:.6g}" for name, value in values.items()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# MODEL
SOURCES = ["rtl/column_ctrl.sv", "model/column_model.sv", "model/ramp_source.sv", "benches/model_tb.sv"]


def compile_model(folder):
    image = folder / "model.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / source) for source in SOURCES)],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise RunError(f"iverilog: {run.stderr.strip()}")
    return image


def convert(image, model_file, output, *arguments):
    """Runs the model bench; arguments are +inputs=FILE or +first, +last and +step."""
    return convert_measured(image, model_file, output, *arguments)[0]


def convert_measured(image, model_file, output, *arguments):
    """As convert, and also returns the peak resident memory that the vvp process read of itself, in MB."""
    run = subprocess.run(["vvp", "-n", str(image), f"+model={model_file}", f"+out={output}", *arguments],
                         capture_output=True, text=True)
    if run.returncode != 0 or "conversions = " not in run.stdout:
        raise RunError(f"vvp on {model_file}: {(run.stdout + run.stderr).strip()[-400:]}")
    peaks = [int(match.group(1)) for match in map(PEAK.match, run.stdout.splitlines()) if match]
    if len(peaks) != 1 or peaks[0] <= 0:
        raise RunError(f"vvp on {model_file}: no single peak_memory_kb in its output")
    return output, peaks[0] / 1024.0
