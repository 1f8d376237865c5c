# ----------------------------------------------------------------------------
# bank.py: switches, hold capacitor and bank figures
# ----------------------------------------------------------------------------

import math

from swegm import equations, tables
from swegm.sizer.spec import BudgetError, SizingError
from swegm.sizer.devices import Device, FINGER_MIN, device
from swegm.sizer.lookups import current
from swegm.sizer.ota import GAMMA, decibels, gain_at, operating_point


SWITCH_LENGTH = 0.15
SWITCH_CHORD = 0.05          # VDS of the Ron chord, the first point of the tables
SWITCH_POLE_RATIO = 10.0     # S3 and S4 poles above the crossing
SWITCH_CROSSING = 1e6        # crossing the S3 and S4 poles are placed against
TRACK_SHARES = {"s1": 0.4, "seq": 0.4, "s1_prime": 0.2}
GAIN_OUTPUTS = (0.4, 0.9, 1.4)   # vout of the ota bench's gain figures


# Outputs at which the gain is looked up for the input difference, evenly
# over the input range. The gain falls steeply in the last 100 mV below
# 1.4 V and above 0.4 V, and 1/Av taken linear between 21 points stays
# within 1.3% of a 5 mV grid at every level and corner for sh_ota as drawn
# (11 points: 4.5%, 5 points: 20%).
GAIN_POINTS = 21


def switch_resistance(models, corner, switch, level):
    """Chord resistance of an nfet, pfet or CMOS switch at a level, bulks on the rails.

    A gate drive above the tables' 1.8 V is looked up at 1.8 V, which
    overstates Ron at the corners of 1.89 V.
    """
    if "ohm" in switch:
        return switch["ohm"]
    conductance = 0.0
    nfet, pfet = switch.get("n"), switch.get("p")
    if nfet is not None:
        vgs = corner.vdd if switch.get("boost") else corner.vdd - level
        if vgs > 0:
            conductance += current(models, corner, nfet, min(vgs, tables.GATE[-1]),
                                   SWITCH_CHORD, level) / SWITCH_CHORD
    if pfet is not None and level > 0:
        conductance += current(models, corner, pfet, min(level, tables.GATE[-1]),
                               SWITCH_CHORD, corner.vdd - level) / SWITCH_CHORD
    if conductance <= 0:
        raise SizingError(f"a switch does not conduct at {level:g} V at {corner.name}")
    return 1 / conductance


def switch_capacitance(models, corner, switch, level):
    """Drain capacitance of a switch, seen on each of its sides."""
    if "ohm" in switch:
        return 0.0
    total = 0.0
    for kind in ("n", "p"):
        part = switch.get(kind)
        if part is not None:
            vgs = corner.vdd - level if kind == "n" else level
            values = models.table(part.kind, corner).point(
                part.l, SWITCH_CHORD, min(level if kind == "n" else corner.vdd - level,
                                          tables.BODY[-1]), min(max(vgs, 0), tables.GATE[-1]))
            total += values["cdd"] * part.scale
    return total


def corner_figures(models, corner, design, budget, coefficient=False):
    conditions = budget.conditions
    outputs = _outputs(conditions)
    op = operating_point(models, corner, design, outputs, coefficient=coefficient)
    points = op["points"]
    pair, fold, mirror = points["pair"], points["fold"], points["mirror"]
    cascode, mirror_cascode = points["cascode"], points["mirror_cascode"]
    devices = design.devices
    ch = design.ch
    cx = conditions["x_parasitic_pf"] * 1e-12
    figures = {}

    # offset
    ratio_fold, ratio_mirror = fold["gm"] / pair["gm"], mirror["gm"] / pair["gm"]
    sigma_pair = equations.pelgrom_sigma(models.a_vgs("nfet_01v8"), devices["pair"].w * 1e-6,
                                         devices["pair"].l * 1e-6)
    sigma_fold = equations.pelgrom_sigma(models.a_vgs("pfet_01v8"), devices["fold"].w * 1e-6,
                                         devices["fold"].l * 1e-6)
    sigma_mirror = equations.pelgrom_sigma(models.a_vgs("nfet_01v8"),
                                           devices["mirror"].w * 1e-6,
                                           devices["mirror"].l * 1e-6)
    offset = equations.input_offset(sigma_pair, [(ratio_fold, sigma_fold),
                                                 (ratio_mirror, sigma_mirror)])
    figures["offset_sigma_mv"] = offset * 1e3

    # gain
    gains = {vout: gain_at(op, vout) for vout in GAIN_OUTPUTS}
    for vout, gain in gains.items():
        figures[f"gain_db_{str(vout).replace('.', 'v')}"] = decibels(gain)

    # gain error over the hold bench's steps
    profile = [gain_at(op, vout) for vout in outputs]
    balance = op["nodes"]["o1"]
    sequence = equations.hold_levels(*levels_of(conditions))
    steps = step_errors(sequence, balance, outputs, profile, cx, pair["cgg"], ch)
    before, level, error = worst_step(steps)
    figures["gain_error_mv"] = abs(error) * 1e3
    figures["gain_error_step_v"] = [before, level]
    figures["step_errors_uv"] = [step[2] * 1e6 for step in steps]
    figures["balance_v"] = balance
    figures["input_difference_uv"] = {
        level: (equations.input_difference(level, balance, outputs, profile) * 1e6
                if math.isfinite(error) else math.inf) for level in sorted(set(sequence))}

    # hold loop capacitances
    switch_x = switch_capacitance(models, corner, design.switches["s4"], design.reset_level)
    cin = equations.input_capacitance(pair["cgs"], pair["cgg"], cx)
    beta = equations.feedback_factor(ch, cin)
    output = (conditions["load_pf"] + conditions["a_parasitic_pf"]) * 1e-12
    output += points["cascode"]["cdd"] + points["mirror_cascode"]["cdd"]
    load = equations.hold_load(output, cin, ch)
    figures["tau_amp_ns"] = equations.tau_amp(pair["gm"], output, cin, ch) * 1e9

    # poles of the folding node, the mirror and the switches in the loop
    fold_capacitance = pair["cdd"] + fold["cdd"] + cascode["css"]
    fold_pole = equations.folding_pole(cascode["gm"], cascode["gmb"], fold_capacitance)
    o1_capacitance = 2 * mirror["cgg"] + cascode["cdd"] + mirror_cascode["cdd"]
    m_capacitance = mirror["cdd"] + mirror_cascode["css"]
    m_pole = equations.folding_pole(mirror_cascode["gm"], mirror_cascode["gmb"], m_capacitance)
    doublet = equations.mirror_doublet(mirror["gm"], o1_capacitance, m_pole)
    mirror_pole = doublet[1]
    levels = levels_of(conditions)
    r3 = max(switch_resistance(models, corner, design.switches["s3"], level) for level in levels)
    r4 = switch_resistance(models, corner, design.switches["s4"], design.reset_level)
    gate = equations.input_capacitance(pair["cgs"], pair["cgg"], switch_x)
    poles = [fold_pole]
    s4_pole = s3_pole = math.inf
    if r4 > 0:
        s4_pole = 1 / (2 * math.pi * r4 * gate)
        poles.append(s4_pole)
    if r3 > 0:
        s3_pole = 1 / (2 * math.pi * r3 * (ch * cin / (ch + cin)))
        poles.append(s3_pole)
    doublets = [doublet]
    margin, crossing = equations.phase_margin(gains[0.9], pair["gm"], beta, load, poles, doublets)
    figures["phase_margin_deg"] = margin
    figures["crossing_khz"] = crossing / 1e3
    figures["poles_khz"] = {"fold": fold_pole / 1e3, "mirror": mirror_pole / 1e3,
                            "s3": s3_pole / 1e3, "s4": s4_pole / 1e3}

    # slewing and settling
    slew = equations.slew_current(op["tail"], op["fold"])
    figures["slew_current_ua"] = slew * 1e6
    figures["slew_rate_v_us"] = equations.slew_rate(slew, load) / 1e6
    window = equations.settling_window(conditions["period_ticks"] / (conditions["clock_mhz"] * 1e6))
    slewing = equations.slewing_time(conditions["step_v"], slew, load, pair["gm"], beta)
    figures["slewing_share"] = slewing / window
    accuracy = conditions["settle_accuracy_mv"] * 1e-3
    if margin <= 0:
        figures["settling_ns"] = math.inf
        figures["residue_mv"] = math.inf
    else:
        clipped = min(margin, 89.9)
        figures["settling_ns"] = equations.settling_time(
            conditions["step_v"], slew, load, pair["gm"], beta, crossing, clipped, accuracy,
            doublets) * 1e9
        held = conditions["held_ticks"] / (conditions["clock_mhz"] * 1e6)
        figures["residue_mv"] = _residue(conditions["hold_step_v"], slew, load, pair["gm"],
                                         beta, crossing, clipped, held, doublets) * 1e3

    # noise
    temperature = corner.temperature
    factor_noise = equations.noise_factor(pair["gm"], [fold["gm"], mirror["gm"]], GAMMA)
    hold_noise = equations.hold_noise(factor_noise, beta, load, temperature)
    sampled = equations.sampled_noise(ch, ch, cx, temperature)
    figures["noise_hold_uv"] = hold_noise * 1e6
    figures["noise_sampled_uv"] = sampled * 1e6
    figures["noise_uv"] = equations.root_sum_square(hold_noise, sampled) * 1e6

    # tracking
    r1 = max(switch_resistance(models, corner, design.switches["s1"], level) for level in levels)
    req = switch_resistance(models, corner, design.switches["seq"], design.reset_level)
    r1_prime = switch_resistance(models, corner, design.switches["s1_prime"], 0.0)
    tau_track = equations.tau_track(conditions["source_ohm"], r1, req, r1_prime, ch, ch)
    figures["tau_track_ns"] = tau_track * 1e9
    figures["tau_sample_ns"] = equations.tau_sample(r1, pair["gm"], ch) * 1e9
    figures["track_time_ns"] = tau_track * _track_count(conditions) * 1e9
    figures["switch_kohm"] = {"s1": r1 / 1e3, "seq": req / 1e3, "s1_prime": r1_prime / 1e3,
                              "s3": r3 / 1e3, "s4": r4 / 1e3}

    # currents
    scale = op["reference"] / design.currents["reference"]
    block = (op["ota"] + (conditions["follower_ua"] * scale + conditions["startup_ua"]
                          + conditions["digital_ua"] * corner.vdd / 1.8) * 1e-6)
    figures["ota_current_ua"] = op["ota"] * 1e6
    figures["supply_current_ua"] = block * 1e6
    figures["reference_ua"] = op["reference"] * 1e6
    figures["tail_ua"] = op["tail"] * 1e6
    figures["fold_ua"] = op["fold"] * 1e6
    figures["pair_gm_us"] = pair["gm"] * 1e6

    # hold error at vout
    # The offset term is the random part alone. The systematic input
    # difference, which is also the mean of an offset Monte Carlo, is the
    # gain error's delta and is counted there once.
    hold = budget.hold
    figures["offset_factor"] = equations.output_offset(1.0, cx, ch)
    figures["offset_3sigma_mv"] = equations.output_offset(3 * offset, cx, ch) * 1e3
    figures["hold_error_mv"] = (figures["gain_error_mv"] + figures["offset_3sigma_mv"]
                                + hold["pedestal_mv"] + hold["residue_mv"])

    figures["cin_pf"] = cin * 1e12
    figures["beta"] = beta
    figures["load_pf"] = load * 1e12
    figures["operating"] = op
    return figures


def with_coefficient(models, design, found, budget):
    """Adds to each corner's figures, under coefficient, those with the resistor coefficient."""
    for name, figures in found.items():
        figures["coefficient"] = corner_figures(models, models.corners[name], design, budget,
                                                coefficient=True)
    return found


def levels_of(conditions):
    return equations.input_levels(conditions["input_low_v"], conditions["input_middle_v"],
                                  conditions["input_high_v"])


def _outputs(conditions):
    """Outputs for the gain profile, evenly over the input range and the ota bench's."""
    low, _, high = levels_of(conditions)
    grid = {round(low + (high - low) * index / (GAIN_POINTS - 1), 6)
            for index in range(GAIN_POINTS)}
    return tuple(sorted(grid | set(GAIN_OUTPUTS)))


def window_of(conditions):
    return equations.tracking_window(conditions["tracking_ticks"], conditions["clock_mhz"] * 1e6)


def _track_count(conditions):
    return equations.time_constants(conditions["hold_step_v"],
                                    conditions["track_accuracy_mv"] * 1e-3)


def step_errors(levels, balance, outputs, gains, cx, cgg, ch):
    """Gain error at vout of every step of a level sequence, as (before, level, error in V).

    A gain of zero, where an output device leaves the tables, or a balance
    point outside the outputs makes every error unbounded.
    """
    steps = list(zip(levels, levels[1:]))
    if not steps:
        raise SizingError("a level sequence needs two levels or more")
    if min(gains) <= 0 or not outputs[0] <= balance <= outputs[-1]:
        return [(before, level, math.inf) for before, level in steps]
    return [(before, level, equations.step_error(level, before, balance, outputs, gains, cx,
                                                 cgg, ch))
            for before, level in steps]


def worst_step(steps):
    """The step of greatest error, either sign; the first one on a tie."""
    if not steps:
        raise SizingError("no step to pick a worst one from")
    for before, level, error in steps:
        if not isinstance(error, (int, float)) or math.isnan(error):
            raise SizingError(f"step {before:g} to {level:g} V has no error: {error!r}")
    return max(steps, key=lambda step: abs(step[2]))


def _residue(step, slew, load, gm, beta, crossing, margin, held, doublets):
    """Error left at the end of the hold after the largest step."""

    def time_to(accuracy):
        return equations.settling_time(step, slew, load, gm, beta, crossing, margin, accuracy,
                                       doublets)

    low, high = 1e-9, step
    if time_to(high) > held:
        return step
    for _ in range(60):
        middle = math.sqrt(low * high)
        if time_to(middle) > held:
            low = middle
        else:
            high = middle
    return high


def size_switches(models, budget, ch, reset_level, crossing_guess):
    """Switches of one bank, fingers in the tables' bin, L = 0.15 um."""
    conditions = budget.conditions
    tracking = models.corners[budget.tracking_corner]
    series = ch / 2
    allowed = window_of(conditions) / _track_count(conditions) / series - conditions["source_ohm"]
    if allowed <= 0:
        raise BudgetError("tracking_ticks", "budget tracking_ticks is not met: the source "
                                            "resistance alone is too slow")
    levels = levels_of(conditions)

    def unit(kinds, boost=False):
        parts = {kind: Device(f"{kind}fet_01v8", tables.FINGER_WIDTH, SWITCH_LENGTH)
                 for kind in kinds}
        if boost:
            parts["boost"] = True
        return parts

    def widen(parts, resistance, target):
        scale = max(resistance / target, FINGER_MIN / tables.FINGER_WIDTH)
        sized = {}
        for kind, part in parts.items():
            if kind == "boost":
                sized[kind] = part
            else:
                sized[kind] = device(part.kind, math.ceil(part.w * scale * 2) / 2, part.l)
        return sized

    switches = {}
    s1 = unit("n", boost=True)
    r1 = max(switch_resistance(models, tracking, s1, level) for level in levels)
    switches["s1"] = widen(s1, r1, allowed * TRACK_SHARES["s1"])
    seq = unit("np")
    req = switch_resistance(models, tracking, seq, reset_level)
    switches["seq"] = widen(seq, req, allowed * TRACK_SHARES["seq"])
    s1_prime = unit("n")
    r1_prime = switch_resistance(models, tracking, s1_prime, 0.0)
    switches["s1_prime"] = widen(s1_prime, r1_prime, allowed * TRACK_SHARES["s1_prime"])
    switches["s2"] = dict(switches["seq"])

    # S3 and S4 keep their poles a decade above the loop's crossing
    cin_guess = ch / 2
    s3 = unit("np")
    r3 = max(switch_resistance(models, tracking, s3, level) for level in levels)
    target3 = 1 / (2 * math.pi * SWITCH_POLE_RATIO * crossing_guess * cin_guess)
    switches["s3"] = widen(s3, r3, target3)
    s4 = unit("np")
    r4 = switch_resistance(models, tracking, s4, reset_level)
    target4 = 1 / (2 * math.pi * SWITCH_POLE_RATIO * crossing_guess * cin_guess)
    switches["s4"] = widen(s4, r4, target4)
    switches["s3_prime"] = {"n": switches["s3"]["n"]}
    return switches


def hold_capacitor(budget):
    """Smallest CH, in 0.5 pF steps, whose offset factor stays within the budget's."""
    conditions = budget.conditions
    cx = conditions["x_parasitic_pf"]
    needed = cx / (conditions["offset_factor"] - 1) if conditions["offset_factor"] > 1 else math.inf
    if not math.isfinite(needed):
        raise SizingError("offset_factor of 1 leaves no room for Cx")
    return max(math.ceil(needed * 2 - 1e-9) / 2, 0.5) * 1e-12
