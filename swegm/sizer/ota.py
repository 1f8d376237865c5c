# ----------------------------------------------------------------------------
# ota.py: folded-cascode OTA model and sizing
# ----------------------------------------------------------------------------

import math

from swegm import equations, tables
from swegm.sizer import bias
from swegm.sizer.spec import SizingError
from swegm.sizer.devices import (BIAS_LENGTH, Device, FINGER_MIN, REFERENCE_RESISTORS, device,
                                 snap)
from swegm.sizer.lookups import (BIAS_STEP, check_bin, current, diode_voltage, gate_voltage,
                                 rounded_bias, small_signal)


SETTLE_LOOPS = 12


# Channel thermal noise factor. The long-channel value in saturation, which
# lies within a few percent of n/2 in weak inversion for these devices.
GAMMA = 2 / 3


# Fixed choices of the sizer
REFERENCE = 0.25e-6          # current of each bias branch at tt
BIAS_FINGER = 10.0           # width of the nfet bias diode
MIRROR_DRAIN = 0.20          # VDS of the mirror devices
PAIR_GM_ID = 20.0
FOLD_GM_ID = 12.0
MIRROR_GM_ID = 10.0
PAIR_LENGTH = 2.0

# Roles of sh_ota that make up the VGS/R core of the wide cell
CORE_ROLES = {"sense": "ref_sense", "follower": "ref_follower", "mirror": "ref_mirror",
              "mirror_diode": "ref_mirror"}


def bias_point(models, corner, devices, resistance):
    """Core, output and pb branch of the wide cell with its resistors at the corner."""
    ohm = sum(resistance[name] for name in REFERENCE_RESISTORS)
    core = _core(models, corner, {key: devices[role] for key, role in CORE_ROLES.items()}, ohm)
    output, nb = bias.output_point(models, corner, devices["ref_output"],
                                   devices["bias_diode"], core["vsg"])

    # pb diode, fed by the twin of the nb diode at the drain voltage pb. One
    # pass solves the diode at the drain voltage of the pass before, so the
    # branch and the diode settle together.
    found = {}

    def vsg_step(vsg):
        found["current"] = current(models, corner, devices["bias_diode"], nb, corner.vdd - vsg)
        return gate_voltage(models, corner, devices["bias_mirror"], found["current"], vsg)

    vsg = bias.settled(vsg_step, 0.8, "pb diode", corner)
    return {"core": core, "output": output, "nb": nb, "pb": corner.vdd - vsg,
            "pb_branch": found["current"]}


def operating_point(models, corner, design, outputs=(0.4, 0.9, 1.4), coefficient=False):
    """Currents, node voltages and small-signal figures of sh_ota at a corner.

    With coefficient, each resistor is scaled from what ngspice gives to what
    the kit's tc1 and tc2 declare at the corner's temperature.
    """
    devices = design.devices
    vdd, vr = corner.vdd, design.reset_level
    level = corner.res
    resistance = {name: models.passives.resistance(length, level)
                  for name, length in design.resistors.items()}
    if coefficient:
        resistance = {name: value * models.passives.coefficient_ratio(
                          design.resistors[name], level, corner.temperature)
                      for name, value in resistance.items()}

    wide = bias_point(models, corner, devices, resistance)
    core, reference, nb, pb = wide["core"], wide["output"], wide["nb"], wide["pb"]
    vsg_mirror = vdd - pb

    # cascode bias branches, each sink at the voltage of the node it feeds
    bp2, bn2 = vdd / 2, vdd / 2
    for _ in range(3):
        sink = current(models, corner, devices["bias_sink"], nb, bp2)
        drop_p = sink * resistance["xrp"]
        bp2 = vdd - drop_p - diode_voltage(models, corner, devices["cascode_bias_p"], sink,
                                            drop_p)
        source = current(models, corner, devices["bias_source"], vsg_mirror, vdd - bn2)
        drop_n = source * resistance["xrn"]
        bn2 = drop_n + diode_voltage(models, corner, devices["cascode_bias_n"], source, drop_n)

    # signal path, iterated until no node moves by a rounding step
    fold_node, tail_node, mirror_node, o1 = vdd - 0.2, 0.5, MIRROR_DRAIN, 0.5
    moved = math.inf
    for _ in range(SETTLE_LOOPS):
        if moved < BIAS_STEP:
            break
        before = (fold_node, tail_node, mirror_node, o1)
        tail = current(models, corner, devices["tail"], nb, max(tail_node, 0.05))
        pair_vgs = gate_voltage(models, corner, devices["pair"], tail / 2,
                                max(fold_node - tail_node, 0.05), min(max(tail_node, 0), 1.5))
        tail_node = vr - pair_vgs
        if tail_node < 0.05:
            raise SizingError(f"the tail has {tail_node:.3f} V at {corner.name}")
        fold = current(models, corner, devices["fold"], vsg_mirror, max(vdd - fold_node, 0.05))
        branch = fold - tail / 2
        if branch <= 0:
            raise SizingError(f"the folding sources starve at {corner.name}")
        cascode_vsg = gate_voltage(models, corner, devices["cascode"], branch,
                                   max(fold_node - o1, 0.05), min(vdd - fold_node, 1.5))
        fold_node = min(bp2 + cascode_vsg, vdd - 0.05)
        o1 = gate_voltage(models, corner, devices["mirror"], branch, max(mirror_node, 0.05))
        mirror_vgs = gate_voltage(models, corner, devices["mirror_cascode"], branch,
                                  max(o1 - mirror_node, 0.05), min(max(mirror_node, 0), 1.5))
        mirror_node = bn2 - mirror_vgs
        if mirror_node < 0.05:
            raise SizingError(f"the mirror has {mirror_node:.3f} V of drain at {corner.name}")
        moved = max(abs(now - then) for now, then in
                    zip((fold_node, tail_node, mirror_node, o1), before))
    if moved >= BIAS_STEP:
        raise SizingError(f"the operating point at {corner.name} still moves {moved * 1e3:.2f} mV "
                          f"after {SETTLE_LOOPS} passes")

    points = {
        "pair": small_signal(models, corner, devices["pair"], pair_vgs,
                             fold_node - tail_node, tail_node),
        "tail": small_signal(models, corner, devices["tail"], nb, tail_node),
        "fold": small_signal(models, corner, devices["fold"], vsg_mirror, vdd - fold_node),
        "cascode": small_signal(models, corner, devices["cascode"], cascode_vsg,
                                fold_node - o1, vdd - fold_node),
        "mirror": small_signal(models, corner, devices["mirror"], o1, mirror_node),
        "mirror_cascode": small_signal(models, corner, devices["mirror_cascode"], mirror_vgs,
                                       o1 - mirror_node, mirror_node),
    }

    # bias devices, each at the nodes the branches above settled on
    vsg_p = vdd - drop_p - bp2
    vgs_n = bn2 - drop_n
    nv, vv = core["nv"], core["vv"]
    points.update({
        "ref_sense": small_signal(models, corner, devices["ref_sense"], nv, vv),
        "ref_follower": small_signal(models, corner, devices["ref_follower"], vv - nv,
                                     core["pv"] - nv, nv),
        "ref_mirror": small_signal(models, corner, devices["ref_mirror"], core["vsg"],
                                   core["vsg"]),
        "ref_mirror.vv": small_signal(models, corner, devices["ref_mirror"], core["vsg"],
                                      vdd - vv),
        "ref_output": small_signal(models, corner, devices["ref_output"], core["vsg"], vdd - nb),
        "bias_diode": small_signal(models, corner, devices["bias_diode"], nb, nb),
        "bias_diode.pb": small_signal(models, corner, devices["bias_diode"], nb, pb),
        "bias_mirror": small_signal(models, corner, devices["bias_mirror"], vsg_mirror,
                                    vsg_mirror),
        "bias_sink": small_signal(models, corner, devices["bias_sink"], nb, bp2),
        "cascode_bias_p": small_signal(models, corner, devices["cascode_bias_p"], vsg_p, vsg_p,
                                       drop_p),
        "bias_source": small_signal(models, corner, devices["bias_source"], vsg_mirror,
                                    vdd - bn2),
        "cascode_bias_n": small_signal(models, corner, devices["cascode_bias_n"], vgs_n, vgs_n,
                                       drop_n),
    })

    for role, point in list(points.items()):
        for place, part in point.get("parts", {}).items():
            points[f"{role}.{place}"] = part

    # output devices at each vout
    outputs_at = {}
    for vout in outputs:
        up, down = fold_node - vout, vout - mirror_node
        if up < tables.DRAIN[0] or down < tables.DRAIN[0]:
            outputs_at[vout] = None
            continue
        outputs_at[vout] = {
            "cascode": small_signal(models, corner, devices["cascode"], cascode_vsg, up,
                                    vdd - fold_node),
            "mirror_cascode": small_signal(models, corner, devices["mirror_cascode"],
                                           mirror_vgs, down, mirror_node),
        }

    bias_current = (core["current"] + core["returned"] + reference + wide["pb_branch"] + sink
                    + source)
    return {
        "core": core["current"], "reference": reference, "tail": tail, "fold": fold,
        "branch": branch,
        "sink": sink, "source": source, "bias": bias_current,
        "ota": 2 * fold + bias_current,
        "nodes": {"nv": core["nv"], "vv": core["vv"], "pv": core["pv"], "nb": nb, "pb": pb,
                  "bp2": bp2, "bn2": bn2, "tail": tail_node,
                  "f": fold_node, "o1": o1, "m": mirror_node},
        "points": points, "outputs": outputs_at, "resistance": resistance,
    }


def gain_at(op, vout):
    found = op["outputs"][vout]
    if found is None:
        return 0.0
    points = op["points"]
    pair, fold, mirror = points["pair"], points["fold"], points["mirror"]
    cascode, mirror_cascode = found["cascode"], found["mirror_cascode"]
    return equations.folded_cascode_gain(
        pair["gm"], pair["gds"], (fold["gm"], fold["gmb"], fold["gds"]),
        (cascode["gm"], cascode["gmb"], cascode["gds"]),
        (mirror["gm"], mirror["gmb"], mirror["gds"]),
        (mirror_cascode["gm"], mirror_cascode["gmb"], mirror_cascode["gds"]))


def decibels(gain):
    return 20 * math.log10(gain) if gain > 0 else 0.0


def _matched(models, corner, kind, drain_current, length, area_for, least_gm_id, vds, vsb,
             even=False):
    """Width at a length that gives a device the area its offset share needs."""
    table = models.table(kind, corner)
    vds, vsb = rounded_bias(vds, vsb)
    width = drain_current / table.look("id/w", length, vds, vsb, at=("gm/id", least_gm_id))
    for _ in range(8):
        gm_id = table.look("gm/id", length, vds, vsb, at=("id/w", drain_current / width))
        needed = area_for(gm_id) / length
        if needed <= width * 1.001:
            return device(kind, max(width, FINGER_MIN), length, even), gm_id
        width = needed
    raise SizingError(f"the {kind} of {length:g} um at {drain_current * 1e6:.3g} uA never "
                      f"reaches the area of its offset share")


def _sized_by_density(models, corner, kind, drain_current, gm_id, length, vds, vsb):
    table = models.table(kind, corner)
    vds, vsb = rounded_bias(vds, vsb)
    density = table.look("id/w", length, vds, vsb, at=("gm/id", gm_id))
    return device(kind, max(drain_current / density, FINGER_MIN), length)


def size_ota(models, budget, tail_ratio, fold_extra, mirror_length, fold_length, fold_drain,
             split, cascode):
    """sh_ota for one point of the search, nominal at tt."""
    corner = models.corners["tt"]
    conditions = budget.conditions
    tail = tail_ratio * REFERENCE
    fold = (tail_ratio + fold_extra) * REFERENCE
    branch = fold - tail / 2

    # offset shares of the input-referred sigma
    sigma = budget.hold["offset_3sigma_mv"] * 1e-3 / (3 * conditions["offset_factor"])
    share_pair, share_fold, share_mirror = (math.sqrt(part) * sigma * 1e3 for part in split)
    a_n, a_p = models.a_vgs("nfet_01v8") * 1e9, models.a_vgs("pfet_01v8") * 1e9

    pair, pair_gm_id = _matched(models, corner, "nfet_01v8", tail / 2, PAIR_LENGTH,
                                lambda gm_id: (a_n / share_pair) ** 2, PAIR_GM_ID, 0.8, 0.6,
                                even=True)
    gm_pair = pair_gm_id * tail / 2
    fold_part, _ = _matched(models, corner, "pfet_01v8", fold, fold_length,
                            lambda gm_id: (gm_id * fold / gm_pair * a_p / share_fold) ** 2,
                            FOLD_GM_ID, fold_drain, 0.0, even=True)
    mirror, _ = _matched(models, corner, "nfet_01v8", branch, mirror_length,
                         lambda gm_id: (gm_id * branch / gm_pair * a_n / share_mirror) ** 2,
                         MIRROR_GM_ID, MIRROR_DRAIN, 0.0)
    cascode_length, cascode_gm_id = cascode
    cascode = _sized_by_density(models, corner, "pfet_01v8", branch, cascode_gm_id,
                                cascode_length, 0.4, fold_drain)
    mirror_cascode = _sized_by_density(models, corner, "nfet_01v8", branch, cascode_gm_id,
                                       cascode_length, 0.4, MIRROR_DRAIN)

    # The VGS/R core is the study's cell, its output scaled to REFERENCE at tt.
    cell = bias.read_cell()
    if cell.devices["mirror"] != cell.devices["mirror_diode"]:
        raise SizingError(f"{cell.source}: the mirror of the core differs from its diode")
    cell_core = {key: cell.devices[key] for key in CORE_ROLES}
    core_devices = {role: cell.devices[key] for key, role in CORE_ROLES.items()}
    segment = snap(cell.resistance_length / len(REFERENCE_RESISTORS))
    core = _core_current(models, corner, cell_core, segment)
    mirror_diode = cell.devices["mirror_diode"]
    output = device("pfet_01v8", mirror_diode.w * REFERENCE / core, mirror_diode.l)

    # Other bias devices mirror by width at equal length. The pb diode is one
    # device, as the mirror is, because a stack costs each point of the
    # search several solves of its inner node.
    diode = Device("nfet_01v8", BIAS_FINGER, BIAS_LENGTH)
    tail_part = device("nfet_01v8", BIAS_FINGER * tail_ratio, BIAS_LENGTH)
    source_width = fold_part.w * REFERENCE / fold
    if source_width < FINGER_MIN:
        raise SizingError(f"the PMOS bias diode would be {source_width:.2f} um wide")
    bias_mirror = device("pfet_01v8", source_width, fold_part.l)
    source = bias_mirror
    sink = Device("nfet_01v8", BIAS_FINGER, BIAS_LENGTH)
    bias_p = device("pfet_01v8", max(cascode.w * REFERENCE / branch, FINGER_MIN), cascode.l)
    bias_n = device("nfet_01v8", max(mirror_cascode.w * REFERENCE / branch, FINGER_MIN),
                    mirror_cascode.l)

    devices = {**core_devices, "ref_output": output, "bias_diode": diode,
               "bias_mirror": bias_mirror, "bias_sink": sink, "bias_source": source,
               "cascode_bias_p": bias_p, "cascode_bias_n": bias_n, "tail": tail_part,
               "pair": pair, "fold": fold_part, "cascode": cascode,
               "mirror_cascode": mirror_cascode, "mirror": mirror}
    for role, part in devices.items():
        check_bin(role, part)

    resistors = _size_resistors(models, corner, devices, branch, fold_drain)
    resistors.update({name: segment for name in REFERENCE_RESISTORS})
    return devices, resistors, {"reference": REFERENCE, "tail": tail, "fold": fold,
                                "branch": branch}


# The core is the same at every point of the search, so each corner's
# solution is kept with the models that gave it.
def _core(models, corner, core_devices, ohm):
    found = vars(models).setdefault("bias_cores", {})
    key = (corner.name, tuple(core_devices.items()), ohm)
    if key not in found:
        found[key] = bias.core_point(models, corner, core_devices, ohm)
    return found[key]


def _core_current(models, corner, core_devices, segment):
    ohm = len(REFERENCE_RESISTORS) * models.passives.resistance(segment, corner.res)
    return _core(models, corner, core_devices, ohm)["current"]


def _length_for(models, resistance):
    ohm_per_m, end = models.passives.resistor("typical")
    length = (resistance - end) / (ohm_per_m * 1e-6)
    if length <= 1:
        raise SizingError(f"a resistor of {resistance / 1e3:.1f} kohm is too short to draw")
    return snap(length)


def _size_resistors(models, corner, devices, branch, fold_drain):
    # PMOS cascode bias sets VSD of the folding sources
    cascode_vsg = gate_voltage(models, corner, devices["cascode"], branch, 0.4, fold_drain)
    bp2 = corner.vdd - fold_drain - cascode_vsg
    rp = 100e3
    for _ in range(8):
        drop = REFERENCE * rp
        vsg = diode_voltage(models, corner, devices["cascode_bias_p"], REFERENCE, drop)
        rp = (corner.vdd - bp2 - vsg) / REFERENCE
        if rp <= 0:
            raise SizingError("the PMOS cascode bias needs no resistor")

    # NMOS cascode bias sets VDS of the mirror
    bn2 = MIRROR_DRAIN + gate_voltage(models, corner, devices["mirror_cascode"], branch, 0.4,
                                      MIRROR_DRAIN)
    rn = 100e3
    for _ in range(8):
        drop = REFERENCE * rn
        vgs = diode_voltage(models, corner, devices["cascode_bias_n"], REFERENCE, drop)
        rn = (bn2 - vgs) / REFERENCE
        if rn <= 0:
            raise SizingError("the NMOS cascode bias needs no resistor")
    return {name: _length_for(models, value)
            for name, value in (("xrp", rp), ("xrn", rn))}
