# ----------------------------------------------------------------------------
# operating.py: ngspice operating points of single transistors
# ----------------------------------------------------------------------------

from pathlib import Path

from swegm import spice, tables


def operating_points(device, corner, temperature, points, folder, width=tables.FINGER_WIDTH,
                     kit=tables.KIT):
    """ID, gm, gds, gmb (op) and Cgg (AC gate current) at each point, PMOS positive."""
    tables.check_request(device, corner, temperature)
    model, sign = tables.DEVICES[device]
    for point in points:
        missing = {"l", "vgs", "vds", "vsb"} - set(point)
        if missing:
            raise spice.SpiceError(f"point {point} lacks {', '.join(sorted(missing))}")
    deck = tables.TEMPLATES.get_template("operating.spice.j2").render(
        model=model, process=corner, temperature=temperature, sign=sign, points=points,
        header=spice.process_header(corner, temperature, kit=kit), width=width,
        diffusion=tables.diffusion(width))
    found = spice.run(deck, Path(folder))

    results = []
    for index in range(len(points)):
        row = {}
        for name in ("id", "gm", "gds", "gmb", "cgg"):
            values = found.get(f"{name}_{index}")
            if not values or len(values) != 1:
                raise spice.SpiceError(f"ngspice printed no single {name} of point {index} "
                                       f"(see {folder})")
            row[name] = values[0]
        results.append(row)
    return results
