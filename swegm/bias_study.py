# ----------------------------------------------------------------------------
# bias_study.py: bias types of sh_ota over the corners
# ----------------------------------------------------------------------------

import argparse
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from swegm import equations, passives, spice, tables, views

ROOT = Path(__file__).resolve().parent.parent
OTA = ROOT / "design" / "sh_ota" / "sh_ota.spice"
FOLDER = ROOT / "build" / "bias_study"

# ----------------------------------------------------------------------------
# Types, views and conditions
# ----------------------------------------------------------------------------

TYPES = ("cgm", "vgsr", "sum", "wide")
VIEWS = ("ngspice", "coefficient")
PORTS = "vdd vss nb pb bp2 bn2"

# Bias devices of the drawn sh_ota, the wide cell with its resistor in three segments
DRAWN_BIAS = ("xmv1", "xmv2", "xmv3", "xmv4", "xrva", "xrvb", "xrvc", "xcv",
              "xsv1a", "xsv1b", "xsv2", "xsv3", "xo2", "xon", "xpn", "xppa", "xppb",
              "xrp", "xmp5", "xmn5", "xmp6", "xmn6", "xrn",
              "xsp1a", "xsp1b", "xsp2", "xsp3")

# Inputs at the reset level of the bank, as in the operating testbench
REFERENCE_V = views.read(ROOT / "design" / "sample_hold" / "sizes.toml")["bank"]["reset_level_v"]

STARTUP_CORNER = "slow_cold"
RAMPS_US = (10, 100)
SAMPLES_US = (1, 2, 5, 10, 20, 50, 100, 200)
SETTLED = 0.05

# Output devices of the PTAT and VGS/R shares of the sum cell
SHARES = {"sum": ("xo1", "xo2")}
SHARE_STEPS = 100

SUPPLIES = (1.71, 1.89)
SAMPLES = 100
SEED = 1
WORKERS = 4

RESISTOR_LENGTH = re.compile(
    rf"(\b{re.escape(passives.RESISTOR)}\s+l=)([0-9.]+(?:[eE][-+]?\d+)?)")


class StudyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def split_ota(text):
    """The drawn sh_ota split into its bias lines and the rest of the cell."""
    bias, core, found = [], [], []
    for line in text.splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if name in DRAWN_BIAS:
            bias.append(line)
            found.append(name)
        elif not line.startswith("*") and line.strip():
            core.append(line)
    for name in DRAWN_BIAS:
        if found.count(name) != 1:
            raise StudyError(f"sh_ota holds {found.count(name)} instances {name}, "
                             f"the study expects one")
    if not core or not core[0].lower().startswith(".subckt sh_ota ") or \
            core[-1].lower().split() != [".ends", "sh_ota"]:
        raise StudyError("sh_ota is not one .subckt sh_ota ... .ends sh_ota")
    return bias, core[1:-1]


def ota_copy(text, cell):
    """sh_ota with its bias replaced by `cell` on a supply of its own (vddb).

    A probe source in the tail's drain reads the output current.
    """
    _, core = split_ota(text)
    lines = [f".subckt bias_ota vdd vddb vss inp inn out",
             f"xbias vddb vss nb pb bp2 bn2 {cell}",
             "vprobe tail tailx 0"]
    tails = 0
    for line in core:
        words = line.split()
        if words[0].lower() == "xmt":
            if words[1] != "tail":
                raise StudyError(f"the tail xmt of sh_ota drains into {words[1]}, not tail")
            line = line.replace(" tail ", " tailx ", 1)
            tails += 1
        lines.append(line)
    if tails != 1:
        raise StudyError(f"sh_ota holds {tails} tail devices xmt")
    return "\n".join(lines + [".ends bias_ota", ""])


def cell_text(kind):
    path = ROOT / "swegm" / "templates" / f"bias_{kind}.spice"
    if not path.is_file():
        raise StudyError(f"no cell {path}")
    text = path.read_text()
    if f".subckt bias_{kind} {PORTS}" not in text:
        raise StudyError(f"{path.name} does not define bias_{kind} with ports {PORTS}")
    return text


def scale_resistors(text, corner, record):
    """Every res_xhigh_po length drawn to give the kit's declared R(T) in ngspice."""
    if corner not in spice.CORNERS:
        raise StudyError(f"unknown corner {corner!r}")
    _, _, temperature, level, _ = spice.CORNERS[corner]

    def scaled(match):
        length = record.scaled_length(float(match.group(2)), level, temperature)
        return f"{match.group(1)}{length:.4f}"

    return RESISTOR_LENGTH.sub(scaled, text)


def resistor_lengths(text):
    return [float(match.group(2)) for match in RESISTOR_LENGTH.finditer(text)]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    name: str
    kind: str
    view: str
    corner: str
    bench: str
    vdd: float
    mismatch: bool = False


def header(corner, vdd, mismatch=False):
    process, _, temperature, res, cap = spice.CORNERS[corner]
    return spice.process_header(process, temperature, res, cap, mismatch) + \
        f".param vdd={vdd:g}\n"


def deck(run, record):
    cell = cell_text(run.kind)
    if run.view == "coefficient":
        cell = scale_resistors(cell, run.corner, record)
    elif run.view != "ngspice":
        raise StudyError(f"unknown view {run.view!r}")
    body = tables.TEMPLATES.get_template(f"bias_{run.bench}.spice.j2").render(
        reference=REFERENCE_V, ramps=RAMPS_US, samples=SAMPLES_US, copies=SAMPLES,
        seed=SEED, shares=SHARES.get(run.kind, ()))
    title, _, rest = body.partition("\n")
    if not title.startswith("*"):
        raise StudyError(f"bias_{run.bench}.spice.j2 lacks a title line")
    cells = cell + "\n" + ota_copy(OTA.read_text(), f"bias_{run.kind}")
    return f"{title}\n{header(run.corner, run.vdd, run.mismatch)}{cells}\n{rest}"


def plan(kinds=TYPES):
    runs = []
    for kind in kinds:
        for view in VIEWS:
            for corner, (_, vdd, *_) in spice.CORNERS.items():
                runs.append(Run(f"{kind}_{view}_{corner}", kind, view, corner, "operating", vdd))
            for label, vdd in zip(("low", "high"), SUPPLIES):
                runs.append(Run(f"{kind}_{view}_supply_{label}", kind, view, "tt",
                                "operating", vdd))
            runs.append(Run(f"{kind}_{view}_startup", kind, view, STARTUP_CORNER, "startup",
                            spice.CORNERS[STARTUP_CORNER][1]))
        runs.append(Run(f"{kind}_ngspice_mismatch", kind, "ngspice", "tt", "mismatch",
                        spice.CORNERS["tt"][1], mismatch=True))
    return runs


def run_all(runs, record, folder=FOLDER, workers=WORKERS):
    """Figures of every run by name, one ngspice thread and folder a run."""
    folder = Path(folder)

    def one(run):
        return run.name, spice.run(deck(run, record), folder / run.name)

    with ThreadPoolExecutor(max(1, min(workers, len(runs)))) as pool:
        return dict(pool.map(one, runs))


# ----------------------------------------------------------------------------
# Readouts
# ----------------------------------------------------------------------------

def single(found, name):
    values = found.get(name)
    if not values or len(values) != 1:
        raise StudyError(f"ngspice printed {len(values or [])} values of {name}, not one")
    value = values[0]
    if not math.isfinite(value):
        raise StudyError(f"{name} is not finite")
    return value


def operating(found):
    """Tail current, pair current and gm, and the bias's own current."""
    tail = single(found, "tail_ua")
    pair = single(found, "pair_ua")
    gm = single(found, "pair_gm_us")
    own = single(found, "bias_ua")
    if tail <= 0 or pair <= 0:
        raise StudyError(f"the OTA carries no current (tail {tail:g} uA, pair {pair:g} uA)")
    return {"tail_ua": tail, "pair_gm_id": gm / pair, "pair_gm_us": gm, "bias_ua": own}


def spread(currents):
    """Largest over smallest current, with the corners of both."""
    try:
        return equations.spread(currents)
    except equations.EquationError as error:
        raise StudyError(f"a spread needs two corners or more of positive current ({error})") \
            from None


def best_share(ptat, vgsr, steps=SHARE_STEPS):
    """PTAT share w of the tt current whose sum w p + (1 - w) v spreads least.

    Each share is taken relative to its own tt current, so its shape over the
    corners holds whatever its size. Returns w and the spread it gives.
    """
    if set(ptat) != set(vgsr) or "tt" not in ptat:
        raise StudyError("both shares need the same corners, tt among them")
    best = None
    for step in range(steps + 1):
        weight = step / steps
        total = {corner: weight * ptat[corner] / ptat["tt"]
                 + (1 - weight) * vgsr[corner] / vgsr["tt"] for corner in ptat}
        ratio = spread(total)[0]
        if best is None or ratio < best[1]:
            best = (weight, ratio)
    return best


def sensitivity(low, high, nominal, span=SUPPLIES[1] - SUPPLIES[0]):
    """Supply sensitivity in %/V."""
    if nominal <= 0 or span <= 0:
        raise StudyError("a supply sensitivity needs a positive current and span")
    return 100 * (high - low) / nominal / span


def startup(found, operating_ua, ramps=RAMPS_US, samples=SAMPLES_US, tolerance=SETTLED):
    """Time after each ramp from which the tail stays within tolerance of its operating point.

    None for a ramp whose cell never gets there, which fails the start-up.
    """
    if operating_ua <= 0:
        raise StudyError("start-up needs a positive operating current")
    settled = {}
    for ramp in ramps:
        values = found.get(f"startup_ua_{ramp}")
        if not values or len(values) != len(samples):
            raise StudyError(f"ngspice printed {len(values or [])} samples after the "
                             f"{ramp} us ramp, not {len(samples)}")
        near = [abs(value / operating_ua - 1) <= tolerance for value in values]
        settled[ramp] = None
        for index in range(len(samples)):
            if all(near[index:]):
                settled[ramp] = samples[index]
                break
    return settled


def mismatch_sigma(found, copies=SAMPLES):
    """Relative sigma in % of the tail currents of every copy."""
    values = found.get("tail_ua")
    if not values or len(values) != copies:
        raise StudyError(f"ngspice printed {len(values or [])} tail currents, not {copies}")
    if len(set(values)) != len(values):
        raise StudyError("copies share a tail current, so not every one has its own draw")
    return 100 * statistics.stdev(values) / statistics.fmean(values)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def figures(kind, view, found):
    corners = {corner: operating(found[f"{kind}_{view}_{corner}"]) for corner in spice.CORNERS}
    currents = {corner: values["tail_ua"] for corner, values in corners.items()}
    low, high = (operating(found[f"{kind}_{view}_supply_{label}"])["tail_ua"]
                 for label in ("low", "high"))
    result = {
        "currents": currents,
        "spread": spread(currents),
        "corners": corners,
        "supply": sensitivity(low, high, currents["tt"]),
        "startup": startup(found[f"{kind}_{view}_startup"], currents[STARTUP_CORNER]),
    }
    if kind in SHARES:
        ptat, vgsr = ({corner: single(found[f"{kind}_{view}_{corner}"], f"share_ua_{name}")
                       for corner in spice.CORNERS} for name in SHARES[kind])
        result["shares"] = {"ptat": ptat["tt"] / (ptat["tt"] + vgsr["tt"]),
                            "best": best_share(ptat, vgsr)}
    if view == "ngspice":
        result["sigma"] = mismatch_sigma(found[f"{kind}_ngspice_mismatch"])
    return result


def table(results):
    lines = []
    head = ("type", "view", *spice.CORNERS, "spread", "gm/ID sc", "gm/ID fh", "gm sc",
            "gm fh", "bias tt", "bias fh", "up 10", "up 100", "supply", "sigma")
    lines.append(" ".join(f"{word:>11}" for word in head))
    for (kind, view), found in results.items():
        corners = found["corners"]

        def up(ramp):
            value = found["startup"][ramp]
            return "fails" if value is None else f"{value} us"

        row = [kind, view, *(f"{found['currents'][corner]:.4f}" for corner in spice.CORNERS),
               f"{found['spread'][0]:.3f}",
               f"{corners['slow_cold']['pair_gm_id']:.2f}",
               f"{corners['fast_hot']['pair_gm_id']:.2f}",
               f"{corners['slow_cold']['pair_gm_us']:.3f}",
               f"{corners['fast_hot']['pair_gm_us']:.3f}",
               f"{corners['tt']['bias_ua']:.3f}", f"{corners['fast_hot']['bias_ua']:.3f}",
               up(RAMPS_US[0]), up(RAMPS_US[1]), f"{found['supply']:.2f}",
               f"{found['sigma']:.2f}" if "sigma" in found else ""]
        lines.append(" ".join(f"{word:>11}" for word in row))
    for (kind, view), found in results.items():
        if "shares" in found:
            share = found["shares"]
            lines.append(f"{kind} {view}: PTAT share {share['ptat']:.3f} of the tt current, "
                         f"least spread {share['best'][1]:.3f} at a PTAT share of "
                         f"{share['best'][0]:.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swegm.bias_study")
    parser.add_argument("--types", nargs="+", choices=TYPES, default=list(TYPES))
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--jobs", type=int, default=WORKERS)
    options = parser.parse_args(argv)

    try:
        record = passives.load()
        runs = plan(options.types)
        found = run_all(runs, record, options.folder, min(options.jobs, WORKERS))
        results = {(kind, view): figures(kind, view, found)
                   for kind in options.types for view in VIEWS}
    except (StudyError, spice.SpiceError, tables.TableError) as error:
        print(f"bias study: {error}", file=sys.stderr)
        return 1
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
