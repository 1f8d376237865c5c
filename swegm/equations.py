# ----------------------------------------------------------------------------
# equations.py: design equations of the sample-and-hold
# ----------------------------------------------------------------------------

import math

from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Share of the settling window that slewing may take, and the clock ratio
# of the settling window (Rule of Thumb).
SLEWING_SHARE = 0.25
CLOCK_RATIO = 2.5


class EquationError(ValueError):
    pass


def _real(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def _positive(**values):
    for name, value in values.items():
        if not (_real(value) and value > 0):
            raise EquationError(f"{name} must be a positive number, got {value!r}")


def _not_negative(**values):
    for name, value in values.items():
        if not (_real(value) and value >= 0):
            raise EquationError(f"{name} must be zero or positive, got {value!r}")


def _number(**values):
    for name, value in values.items():
        if not _real(value):
            raise EquationError(f"{name} must be a number, got {value!r}")


def thermal_energy(temperature):
    """kT in J at a temperature in C."""
    _number(temperature=temperature)
    kelvin = temperature + ZERO_CELSIUS
    _positive(kelvin=kelvin)
    return BOLTZMANN * kelvin


# ----------------------------------------------------------------------------
# Finite gain
# ----------------------------------------------------------------------------

def gain_error(gain, cin, ch):
    """Relative error (Cin/CH + 1)/Av of a sample held by an OTA of gain Av.

    In the two banks inn and inp keep the previous hold's charge across the
    swap, so the sizer passes Cx, the capacitance on x apart from the OTA's
    own gate, as Cin. Cin/CH + 1 is then the two-bank factor F = 1 + Cx/CH.
    """
    _positive(gain=gain, ch=ch)
    _not_negative(cin=cin)
    return (cin / ch + 1) / gain


def gain_for_precision(precision, cin, ch):
    _positive(precision=precision, ch=ch)
    _not_negative(cin=cin)
    return (cin / ch + 1) / precision


def feedback_factor(ch, cin):
    _positive(ch=ch)
    _not_negative(cin=cin)
    return ch / (ch + cin)


def output_offset(offset, cin, ch):
    """The OTA offset at vout, restored across x and y against CH."""
    _number(offset=offset)
    _positive(ch=ch)
    _not_negative(cin=cin)
    return offset * (1 + cin / ch)


def _profile(outputs, values, name):
    _number(**{f"{name} {index}": value for index, value in enumerate(values)})
    _number(**{f"output {index}": value for index, value in enumerate(outputs)})
    if len(outputs) != len(values) or len(outputs) < 2:
        raise EquationError(f"{len(outputs)} outputs and {len(values)} {name}s, "
                            f"two or more of each expected")
    if any(later <= earlier for earlier, later in zip(outputs, outputs[1:])):
        raise EquationError(f"outputs {list(outputs)!r} do not rise")


def _integral(start, stop, outputs, values):
    """Integral from start to stop of a curve linear between the outputs given."""
    _number(start=start, stop=stop)
    for bound in (start, stop):
        if not outputs[0] <= bound <= outputs[-1]:
            raise EquationError(f"{bound:g} V lies outside the outputs given, "
                                f"{outputs[0]:g} to {outputs[-1]:g} V")

    def at(point):
        for index in range(len(outputs) - 1):
            low, high = outputs[index], outputs[index + 1]
            if point <= high or index == len(outputs) - 2:
                share = (point - low) / (high - low)
                return values[index] + share * (values[index + 1] - values[index])

    low, high = min(start, stop), max(start, stop)
    points = [low] + [output for output in outputs if low < output < high] + [high]
    total = sum((later - earlier) * (at(earlier) + at(later)) / 2
                for earlier, later in zip(points, points[1:]))
    return total if stop >= start else -total


def input_difference(level, balance, outputs, gains):
    """delta(V), the OTA's input difference at output level V, in V.

    It is the integral of dv/Av(v) from the balance point, the output at
    which the OTA's halves carry equal currents with both inputs at one
    level, with 1/Av linear in v between the outputs given.
    """
    _profile(outputs, gains, "gain")
    _positive(**{f"gain {index}": gain for index, gain in enumerate(gains)})
    return _integral(balance, level, outputs, [1 / gain for gain in gains])


def held_error(level, balance, outputs, gains, cin, ch):
    """Error at vout of a sample held at level V, (Cin/CH + 1) delta(V), in V.

    The gain error is summed over the output from the balance point, so a
    gain that changes with the output counts where it applies. With one
    gain throughout it is (V - Vbalance)(Cin/CH + 1)/Av.
    """
    _profile(outputs, gains, "gain")
    errors = [gain_error(gain, cin, ch) for gain in gains]
    return _integral(balance, level, outputs, errors)


def step_error(level, before, balance, outputs, gains, cx, cgg, ch):
    """Gain error at vout of a hold at level V after a hold at before, in V.

    F delta(V) + (Cgg/CH)(delta(V) - delta(Vbefore)), with F = 1 + Cx/CH.
    The gate capacitance Cgg of each pair device keeps the previous hold's
    input difference across the swap, so the change of delta between the
    two holds reaches vout as well. The held sample falls short of the
    input by this much (vin - vout).
    """
    _not_negative(cgg=cgg)
    _positive(ch=ch)
    change = (input_difference(level, balance, outputs, gains)
              - input_difference(before, balance, outputs, gains))
    return held_error(level, balance, outputs, gains, cx, ch) + cgg / ch * change


def input_capacitance(cgs, cgg, wiring):
    """Cin seen from x: half the pair's Cgs, its Cgd and Cgb, and the wiring."""
    _not_negative(cgs=cgs, wiring=wiring)
    _positive(cgg=cgg)
    if cgs > cgg:
        raise EquationError(f"Cgs of {cgs!r} exceeds Cgg of {cgg!r}")
    return cgs / 2 + cgg - cgs + wiring


def input_levels(low, middle, high):
    """The input range's ends and its middle, in rising order."""
    _number(low=low, middle=middle, high=high)
    if not low < middle < high:
        raise EquationError(f"input levels {low!r}, {middle!r} and {high!r} do not rise")
    return low, middle, high


def hold_levels(low, middle, high):
    """Input levels of the hold bench, one a period.

    Each bank steps across the whole range up and down, and the two banks
    together hold five levels, the last two halfway to the middle.
    """
    low, middle, high = input_levels(low, middle, high)
    return (middle, middle, low, low, high, high, low, low,
            (low + middle) / 2, (middle + high) / 2)


def half_lsb(reference, bits):
    _positive(reference=reference, bits=bits)
    return reference / 2 ** (bits + 1)


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

def vgs_over_r(gate_voltage, resistance, low=1e-9, high=1e-4):
    """Current in A of a VGS/R reference, the fixed point I = VGS(I)/R.

    gate_voltage gives the sensing device's VGS in V at a current in A, and R
    is in ohm. The loop settles where the resistor carries the current whose
    VGS it holds. VGS(I) - I R falls with I wherever VGS rises more slowly
    than I R, which holds for a device in weak or moderate inversion, so the
    one crossing between low and high is taken on a logarithmic scale.
    """
    _positive(resistance=resistance, low=low, high=high)
    if low >= high:
        raise EquationError(f"the current range {low!r} to {high!r} A does not rise")

    def excess(log_current):
        present = math.exp(log_current)
        vgs = gate_voltage(present)
        _number(vgs=vgs)
        return vgs - present * resistance

    ends = (excess(math.log(low)), excess(math.log(high)))
    if ends[0] <= 0 or ends[1] >= 0:
        raise EquationError(f"VGS(I) - I R is {ends[0]:g} V at {low:g} A and {ends[1]:g} V "
                            f"at {high:g} A, so no current between them meets I = VGS/R")
    return math.exp(brentq(excess, math.log(low), math.log(high), xtol=1e-9))


def spread(values):
    """Largest over smallest of positive values by name, with both names."""
    if len(values) < 2:
        raise EquationError("a spread needs two values or more")
    _positive(**{str(name): value for name, value in values.items()})
    largest = max(values, key=values.get)
    smallest = min(values, key=values.get)
    return values[largest] / values[smallest], largest, smallest


def temperature_slope(cold, hot, cold_temperature, hot_temperature):
    """Change of a quantity per kelvin from a cold to a hot temperature in C."""
    _number(cold=cold, hot=hot, cold_temperature=cold_temperature,
            hot_temperature=hot_temperature)
    if hot_temperature <= cold_temperature:
        raise EquationError(f"{hot_temperature!r} C is not above {cold_temperature!r} C")
    return (hot - cold) / (hot_temperature - cold_temperature)


# ----------------------------------------------------------------------------
# Speed
# ----------------------------------------------------------------------------

def tau_sample(ron1, gm, ch):
    _positive(gm=gm, ch=ch)
    _not_negative(ron1=ron1)
    return (ron1 + 1 / gm) * ch


def tau_track(rs, ron1, ron_eq, ron1_prime, ch, ch_prime):
    """Time constant of the bank's path vin, S1, CH, Seq, CH', S1' and vss."""
    _positive(ch=ch, ch_prime=ch_prime)
    _not_negative(rs=rs, ron1=ron1, ron_eq=ron_eq, ron1_prime=ron1_prime)
    return (rs + ron1 + ron_eq + ron1_prime) * ch * ch_prime / (ch + ch_prime)


def tracking_window(ticks, clock):
    """Time a bank tracks, in s, for a number of ticks of a clock in Hz."""
    _positive(ticks=ticks, clock=clock)
    return ticks / clock


def time_constants(step, accuracy):
    """Time constants that a step needs to settle within accuracy."""
    _positive(step=step, accuracy=accuracy)
    if accuracy >= step:
        raise EquationError(f"accuracy {accuracy!r} is not below the step {step!r}")
    return math.log(step / accuracy)


def tau_amp(gm, cl, cin, cf):
    _positive(gm=gm, cf=cf)
    _not_negative(cl=cl, cin=cin)
    return (cl * cin + cin * cf + cf * cl) / (gm * cf)


def hold_load(cl, cin, ch):
    """Capacitance at vout in the hold, the load and CH in series with Cin."""
    _not_negative(cl=cl, cin=cin)
    _positive(ch=ch)
    return cl + cin * ch / (cin + ch)


def slew_rate(current, cl):
    _positive(cl=cl)
    _not_negative(current=current)
    return current / cl


def slew_current(tail, fold):
    """A folded cascode slews with the tail or with what a folding source has left."""
    _not_negative(tail=tail, fold=fold)
    return max(min(tail, 2 * fold - tail), 0.0)


def slewing_time_limit(window):
    _positive(window=window)
    return SLEWING_SHARE * window


def settling_window(clock_period):
    _positive(clock_period=clock_period)
    return clock_period / CLOCK_RATIO


def slewing_time(step, current, load, gm, beta):
    """Time spent slewing until the output error is within the linear range."""
    _not_negative(step=step, current=current)
    _positive(load=load, gm=gm, beta=beta)
    if current <= 0:
        return math.inf
    linear = current / (beta * gm)
    return max(step - linear, 0.0) * load / current


def linear_start(step, current, gm, beta):
    """Output error at which slewing ends, or the step if it never slews."""
    _not_negative(step=step, current=current)
    _positive(gm=gm, beta=beta)
    return min(step, current / (beta * gm))


# ----------------------------------------------------------------------------
# Hold loop
# ----------------------------------------------------------------------------

def loop_gain(frequency, gain, gm, beta, load, poles=(), doublets=()):
    """Hold loop gain at a frequency in Hz, poles in Hz, doublets as (zero, pole) in Hz."""
    _not_negative(frequency=frequency)
    _positive(gain=gain, gm=gm, beta=beta, load=load)
    s = 2j * math.pi * frequency
    dominant = gm / (gain * load)
    value = beta * gain / (1 + s / dominant)
    for pole in poles:
        _positive(pole=pole)
        value /= 1 + s / (2 * math.pi * pole)
    for zero, pole in doublets:
        _positive(zero=zero, pole=pole)
        value *= (1 + s / (2 * math.pi * zero)) / (1 + s / (2 * math.pi * pole))
    return value


def loop_phase(frequency, gain, gm, load, poles=(), doublets=()):
    """Phase of the hold loop gain in degrees, unwrapped, at a frequency in Hz."""
    _not_negative(frequency=frequency)
    _positive(gain=gain, gm=gm, load=load)
    for pole in poles:
        _positive(pole=pole)
    for zero, pole in doublets:
        _positive(zero=zero, pole=pole)
    dominant = gm / (2 * math.pi * gain * load)
    angle = -math.atan(frequency / dominant)
    angle -= sum(math.atan(frequency / pole) for pole in poles)
    angle += sum(math.atan(frequency / zero) - math.atan(frequency / pole)
                 for zero, pole in doublets)
    return math.degrees(angle)


def phase_margin(gain, gm, beta, load, poles=(), doublets=()):
    """Phase margin in degrees and crossing frequency in Hz of the hold loop."""
    _positive(gain=gain, gm=gm, beta=beta, load=load)
    if beta * gain <= 1:
        raise EquationError(f"the loop gain {beta * gain:g} never exceeds one")

    def excess(log_frequency):
        return abs(loop_gain(10 ** log_frequency, gain, gm, beta, load, poles, doublets)) - 1

    low, high = -3.0, 12.0
    if excess(high) > 0:
        raise EquationError("the loop gain stays above one up to 1 THz")
    if excess(low) < 0:
        raise EquationError("the loop gain falls below one before 1 mHz")
    crossing = 10 ** brentq(excess, low, high, xtol=1e-12)
    return 180 + loop_phase(crossing, gain, gm, load, poles, doublets), crossing


def folding_pole(gm_cascode, gmb_cascode, capacitance):
    """Pole of a folding node in Hz, the cascode's source seen into it."""
    _positive(capacitance=capacitance)
    _not_negative(gm_cascode=gm_cascode, gmb_cascode=gmb_cascode)
    return (gm_cascode + gmb_cascode) / (2 * math.pi * capacitance)


def mirror_doublet(gm_mirror, capacitance, inner=None):
    """Zero and pole in Hz of the mirror path, which carries half the signal.

    The pole is that of the mirror's gate node, in series with the pole of
    a cascoded mirror's inner node when one is given in Hz.
    """
    _positive(gm_mirror=gm_mirror, capacitance=capacitance)
    pole = gm_mirror / (2 * math.pi * capacitance)
    if inner is not None:
        _positive(inner=inner)
        pole = 1 / (1 / pole + 1 / inner)
    return 2 * pole, pole


def damping(margin):
    """Damping of the two-pole loop that has a given phase margin in degrees."""
    _number(margin=margin)
    if not 0 < margin < 90:
        raise EquationError(f"phase margin {margin!r} must lie between 0 and 90 degrees")

    def miss(zeta):
        ratio = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
        return math.degrees(math.atan(2 * zeta / ratio)) - margin

    return brentq(miss, 1e-6, 1e3, xtol=1e-12)


def linear_settling_time(error, accuracy, crossing, margin):
    """Time for an output error to decay within accuracy, ringing included."""
    _positive(accuracy=accuracy, crossing=crossing)
    _not_negative(error=error)
    if error <= accuracy:
        return 0.0
    zeta = damping(margin)
    natural = 2 * math.pi * crossing / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)

    # The envelope of an underdamped response, the slower root otherwise.
    if zeta < 1 - 1e-6:
        return math.log(error / (accuracy * math.sqrt(1 - zeta ** 2))) / (zeta * natural)
    root = math.sqrt(max(zeta ** 2 - 1, 1e-12))
    slow = natural * (zeta - root)
    fast = natural * (zeta + root)
    return max(math.log(error * fast / ((fast - slow) * accuracy)) / slow, 0.0)


def doublet_settling_time(error, accuracy, zero, pole, crossing):
    """Time for the slow part of a pole-zero doublet below the crossing to decay."""
    _positive(accuracy=accuracy, zero=zero, pole=pole, crossing=crossing)
    _not_negative(error=error)
    amplitude = error * abs(zero - pole) / crossing
    if zero >= crossing or amplitude <= accuracy:
        return 0.0
    return math.log(amplitude / accuracy) / (2 * math.pi * zero)


def settling_time(step, current, load, gm, beta, crossing, margin, accuracy, doublets=()):
    """Slewing, then linear settling of a step at vout to within accuracy.

    With doublets, the main response and each doublet's slow part get half
    the accuracy each.
    """
    _positive(accuracy=accuracy)
    slewing = slewing_time(step, current, load, gm, beta)
    remaining = linear_start(step, current, gm, beta)
    share = accuracy / 2 if doublets else accuracy
    linear = linear_settling_time(remaining, share, crossing, margin)
    for zero, pole in doublets:
        linear = max(linear, doublet_settling_time(remaining, share, zero, pole, crossing))
    return slewing + linear


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def ktc_noise(capacitance, temperature):
    _positive(capacitance=capacitance)
    return math.sqrt(thermal_energy(temperature) / capacitance)


def smallest_capacitor(noise, temperature):
    """The smallest capacitor whose kT/C noise lies below an rms figure in V."""
    _positive(noise=noise)
    return thermal_energy(temperature) / noise ** 2


def noise_factor(gm_pair, gm_others, gamma):
    """Thermal noise factor of the OTA, both halves, every device by its gm."""
    _positive(gm_pair=gm_pair, gamma=gamma)
    total = 1.0
    for gm in gm_others:
        _not_negative(gm=gm)
        total += gm / gm_pair
    return 2 * gamma * total


def hold_noise(factor, beta, load, temperature):
    """Output noise of the hold loop in V rms, one pole into the hold load.

    The OTA's input-referred density is 4kT factor/gm, and vout carries it
    over beta squared in the loop's noise bandwidth beta gm/(4 load), so gm
    drops out. beta is CH/(CH + Cin), with Cin the pair's gate capacitance
    seen at x and the parasitic of x.
    """
    _positive(factor=factor, beta=beta, load=load)
    return math.sqrt(factor * thermal_energy(temperature) / (beta * load))


def sampled_noise(ch, ch_prime, cx, temperature):
    """Noise of the charge that Seq traps between x and y, at vout in V rms.

    Seq leaves a charge q on x and -q on y, of variance kT Cs, where Cs is
    CH + Cx in series with CH' + Cx, the bottom plates held. In the hold the
    loop holds x at y, so vout moves by q (1 + (CH + Cx)/(CH' + Cx))/CH,
    the OTA's gates left out. With CH' = CH the gates drop out, and vout
    carries the sampled x-y voltage sqrt(kT/Cs) multiplied by F = 1 + Cx/CH.
    """
    _positive(ch=ch, ch_prime=ch_prime)
    _not_negative(cx=cx)
    x_side, y_side = ch + cx, ch_prime + cx
    series = x_side * y_side / (x_side + y_side)
    charge = math.sqrt(thermal_energy(temperature) * series)
    return charge * (1 + x_side / y_side) / ch


def root_sum_square(*terms):
    _number(**{f"term {index}": term for index, term in enumerate(terms)})
    return math.sqrt(sum(term ** 2 for term in terms))


# ----------------------------------------------------------------------------
# Folded cascode
# ----------------------------------------------------------------------------

def cascode_resistance(gm, gmb, gds, below):
    """Resistance looking into a cascode's drain over a source resistance."""
    _positive(gds=gds)
    _not_negative(gm=gm, gmb=gmb, below=below)
    return below + (1 + (gm + gmb) * below) / gds


def folded_cascode_gain(gm_pair, gds_pair, fold, cascode, mirror, mirror_cascode):
    """DC gain of a folded cascode, each device given as (gm, gmb, gds)."""
    _positive(gm_pair=gm_pair, gds_pair=gds_pair, fold_gds=fold[2], mirror_gds=mirror[2])
    up = cascode_resistance(*cascode, 1 / (gds_pair + fold[2]))
    down = cascode_resistance(*mirror_cascode, 1 / mirror[2])
    return gm_pair * up * down / (up + down)


def pelgrom_sigma(coefficient, width, length):
    """Sigma of a pair difference for one device of W x L, in the coefficient's unit."""
    _positive(coefficient=coefficient, width=width, length=length)
    return coefficient / math.sqrt(width * length)


def input_offset(pair, loads):
    """Input-referred offset sigma from the pair's sigma and (gm_load/gm_pair, sigma) pairs."""
    _not_negative(pair=pair)
    total = pair ** 2
    for ratio, sigma in loads:
        _not_negative(ratio=ratio, sigma=sigma)
        total += (ratio * sigma) ** 2
    return math.sqrt(total)
