# ----------------------------------------------------------------------------
# spice.py: ngspice runs with the kit's corner models
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

# ----------------------------------------------------------------------------
# Corners of the specification
# ----------------------------------------------------------------------------

CORNERS = {
    "tt":        ("tt", 1.80,  27, "typical", "typical"),
    "slow_hot":  ("ss", 1.71,  85, "high",    "high"),
    "slow_cold": ("ss", 1.71, -40, "high",    "high"),
    "fast_hot":  ("ff", 1.89,  85, "low",     "low"),
    "fast_cold": ("ff", 1.89, -40, "low",     "low"),
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# The kit's models expect ngspice's HSPICE-compatible parsing.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"


class SpiceError(RuntimeError):
    pass


def combined_models(kit="sky130A"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    if not (Path(root) / kit).is_dir():
        raise SpiceError(f"no kit {kit} under PDK_ROOT ({root})")
    path = Path(root) / kit / "libs.tech" / "combined"
    if not path.is_dir():
        raise SpiceError(f"no combined model folder under {root}/{kit}")
    return path


def model_files(process, res="typical", cap="typical", kit="sky130A"):
    """Model files of one process corner, in the order they are included."""
    models = combined_models(kit)

    # continuous models first, then the discrete and rescap files
    names = [f"continuous/{name}.spice" for name in (
        f"parameters_fet_{process}", f"parameters_res_{_nominal(res)}",
        f"parameters_cap_{_nominal(cap)}", "models_global", "models_fet",
        "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    names += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    files = [models / name for name in names]
    for path in files:
        if not path.is_file():
            raise SpiceError(f"missing model file {path}")
    return files


def process_header(process, temperature, res="typical", cap="typical", mismatch=False,
                   kit="sky130A"):
    lines = [
        f".param MC_MM_SWITCH={int(mismatch)} MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    ]
    lines += [f".include {path}" for path in model_files(process, res, cap, kit)]
    lines.append(f".temp {temperature}")
    return "\n".join(lines) + "\n"


def header(corner, mismatch=False):
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}")
    process, vdd, temp, res, cap = CORNERS[corner]
    return process_header(process, temp, res, cap, mismatch) + f".param vdd={vdd}\n"


def _nominal(level):
    return "nom" if level == "typical" else level


def deck(bench_text, cells, corner, mismatch=False):
    """Title line of the bench, then models and cells, then the bench body."""
    title, _, body = bench_text.partition("\n")
    if not title.startswith("*"):
        raise SpiceError("a deck must start with a title line")
    included = "".join(f".include {Path(cell).resolve()}\n" for cell in cells)
    for cell in cells:
        if not Path(cell).is_file():
            raise SpiceError(f"missing cell netlist {cell}")
    return f"{title}\n{header(corner, mismatch)}{included}{body}"


def run(deck_text, folder, limit_seconds=600):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=limit_seconds)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice ran past {limit_seconds} s in {folder}") from error
    log = result.stdout + result.stderr
    (folder / "run.out").write_text(log)

    failed = log_error(log)
    if failed:
        raise SpiceError(f"ngspice: {failed} (see {folder / 'run.out'})")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} (see {folder / 'run.out'})")
    return figures(log)


def log_error(log):
    """The first line of an ngspice log that voids the run, or None."""
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "simulation interrupted" in lowered:
            return line.strip()
    return None


def run_file(bench, cells, corner, folder, mismatch=False):
    """Runs the deck at path `bench` on the cell netlists at one corner."""
    bench = Path(bench)
    if not bench.is_file():
        raise SpiceError(f"missing deck {bench}")
    return run(deck(bench.read_text(), cells, corner, mismatch), folder)


def figures(log):
    """Every 'name = number' line, as lists in printed order."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found
