# ----------------------------------------------------------------------------
# tables_bench.py: build time, lookup time and finger-width spread
# ----------------------------------------------------------------------------

import os
import time
from pathlib import Path

import numpy as np

from swegm import operating, tables

SEED = 20261225
LOOKUPS = 1000
SAMPLES = 200

# L um, VDS V, VSB V, gm/ID 1/V
SPREAD_POINTS = ((1.0, 0.9, 0.0, 20.0), (1.0, 0.9, 0.0, 12.0), (1.0, 0.9, 0.0, 6.0))
NARROW_FINGER = 1.0


def random_points(generator, count):
    return [{"l": float(np.exp(generator.uniform(np.log(0.15), np.log(20)))),
             "vgs": float(generator.uniform(0.2, 1.8)),
             "vds": float(generator.uniform(0.1, 1.8)),
             "vsb": float(generator.uniform(0.0, 0.9))} for _ in range(count)]


def run(folder="build/bench-tables", jobs=None, table_folder=tables.FOLDER):
    folder = Path(folder)
    cores = jobs or os.cpu_count() or 1

    # build time of every table
    seconds = tables.build_all(table_folder, cores, force=True, report=lambda line: None)
    print(f"build:   {len(tables.every_table())} tables in {seconds:.1f} s on {cores} cores")

    # lookup time, every point off the grid
    generator = np.random.default_rng(SEED)
    table = tables.load("nfet_01v8", "tt", 27, table_folder)
    points = random_points(generator, LOOKUPS)
    start = time.monotonic()
    for point in points:
        table.look("gm/id", point["l"], point["vds"], point["vsb"], vgs=point["vgs"])
    print(f"lookup:  {LOOKUPS} lookups of gm/ID in {time.monotonic() - start:.2f} s")

    # ID/W of a 1 um finger against the tables' finger
    print(f"spread:  ID/W of a {NARROW_FINGER:g} um finger against the "
          f"{tables.FINGER_WIDTH:g} um finger of the tables, tt")
    for device in tables.DEVICES:
        table = tables.load(device, "tt", 27, table_folder)
        chosen = []
        for length, vds, vsb, ratio in SPREAD_POINTS:
            vgs = table.vgs_at("gm/id", ratio, length, vds, vsb)
            chosen.append({"l": length, "vgs": round(vgs, 4), "vds": vds, "vsb": vsb})
        narrow = operating.operating_points(device, "tt", 27, chosen, folder / f"spread_{device}",
                                            width=NARROW_FINGER)
        for point, measured in zip(chosen, narrow):
            wide = table.look("id/w", point["l"], point["vds"], point["vsb"], vgs=point["vgs"])
            narrow_density = measured["id"] / NARROW_FINGER
            print(f"         {device}  L {point['l']:g} um  VGS {point['vgs']:.4f} V  "
                  f"VDS {point['vds']:g} V  ID/W {wide:.4g} A/um ({tables.FINGER_WIDTH:g} um), "
                  f"{narrow_density:.4g} A/um ({NARROW_FINGER:g} um), "
                  f"{100 * (narrow_density / wide - 1):+.1f}%")

    # lookup error at random points, moderate and strong inversion and weak down to gm/ID 25
    print(f"error:   lookups against ngspice at {SAMPLES} random points a device, tt, "
          f"gm/ID 3 to 25")
    for device in tables.DEVICES:
        table = tables.load(device, "tt", 27, table_folder)
        points = random_points(generator, SAMPLES)
        measured = operating.operating_points(device, "tt", 27, points, folder / f"error_{device}")
        errors = {name: [] for name in ("id", "gm", "gds", "cgg")}
        for point, found in zip(points, measured):
            if not 3 < found["gm"] / found["id"] < 25:
                continue
            for name in errors:
                looked = table.look(name, point["l"], point["vds"], point["vsb"], vgs=point["vgs"])
                errors[name].append((abs(looked / found[name] - 1), point))
        for name, listed in errors.items():
            values = np.array([error for error, _ in listed])
            worst = max(listed, key=lambda item: item[0])[1]
            print(f"         {device}  {name:4s} {len(values)} points  "
                  f"median {100 * np.median(values):.2f}%  p95 {100 * np.percentile(values, 95):.2f}%  "
                  f"max {100 * values.max():.2f}% at L {worst['l']:.3f} um, "
                  f"VGS {worst['vgs']:.3f} V, VDS {worst['vds']:.3f} V, VSB {worst['vsb']:.3f} V")
