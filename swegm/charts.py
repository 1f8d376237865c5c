# ----------------------------------------------------------------------------
# charts.py: gm/ID charts of the tables at tt
# ----------------------------------------------------------------------------

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from swegm import tables  # noqa: E402

LENGTHS = (0.15, 0.5, 1, 4, 20)
VDS = 0.9
VSB = 0.0

# Below about 1 pA/um only leakage is left, so the curves start there.
LEAST_DENSITY = 1e-12

# x name, y name, file stem, axis labels, logarithmic axes
CHARTS = (
    ("id/w", "gm/id", "gmid_idw", "ID/W (A/um)", "gm/ID (1/V)", ("x",)),
    ("gm/id", "gm/gds", "gain_gmid", "gm/ID (1/V)", "gm/gds", ("y",)),
    ("gm/id", "ft", "ft_gmid", "gm/ID (1/V)", "fT (Hz)", ("y",)),
)


def write_all(table_folder=tables.FOLDER, folder="build/charts", corner="tt", temperature=27):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    matplotlib.rcParams["svg.hashsalt"] = "swegm"
    written = []
    for device in tables.DEVICES:
        table = tables.load(device, corner, temperature, table_folder)
        for x_name, y_name, stem, x_label, y_label, logarithmic in CHARTS:
            figure, axes = plt.subplots(figsize=(6, 4.5))
            for length in LENGTHS:
                _, density = table.curve("id/w", length, VDS, VSB)
                _, x = table.curve(x_name, length, VDS, VSB)
                _, y = table.curve(y_name, length, VDS, VSB)
                shown = density >= LEAST_DENSITY
                axes.plot(x[shown], y[shown], label=f"L = {length:g} um")
            if "x" in logarithmic:
                axes.set_xscale("log")
            if "y" in logarithmic:
                axes.set_yscale("log")
            axes.set_xlabel(x_label)
            axes.set_ylabel(y_label)
            axes.set_title(f"{device}, {corner} {temperature} C, VDS {VDS:g} V, VSB {VSB:g} V, "
                           f"finger {table.width:g} um", fontsize=9)
            axes.grid(True, which="both", alpha=0.3)
            axes.legend(fontsize=8)
            path = folder / f"{device}_{stem}.svg"
            figure.savefig(path, format="svg", metadata={"Date": None})
            plt.close(figure)
            written.append(path)
    return written
