#!/usr/bin/env python3
"""Figures of the padbalancer testbenches, from the tables their decks write with wrdata."""

import math
import os
import sys

import numpy as np

# electrode and bench conventions
EDGE_CURRENT = 1e-6
WINDOW = 0.1
WAKE_BAND = 0.010
# An idle electrode carries a few hundred pA at most. More than this in a supply bench's
# averaging window means the run did not start at zero residue and a driver is conducting.
IDLE_E_CURRENT = 5e-9
# Started, the beta multiplier's resistor carries about 90 nA across some 630 kOhm (55 mV).
# A reference below this floor is the zero-current state.
STARTUP_FLOOR_V = 2e-3


class MeasureError(Exception):
    pass


def read_table(path, columns, min_rows=2):
    """Read a wrdata table and return the named columns as float arrays."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 1 + min_rows:
        raise MeasureError(f"{path}: fewer than {min_rows} rows")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    table = {}
    for column in columns:
        if column.lower() not in names:
            raise MeasureError(f"{path}: no column {column}")
        table[column] = data[:, names.index(column.lower())]
    return table


def crossing(t, v, level, rising=True, after=None):
    """First time after `after` at which v crosses level in the given direction."""
    start = 0 if after is None else int(np.searchsorted(t, after))
    for k in range(max(start, 1), len(t)):
        a, b = v[k - 1] - level, v[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return t[k - 1] + (t[k] - t[k - 1]) * a / (a - b)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def crossings(t, v, level):
    """Every rising crossing of level, in order."""
    above = v >= level
    found = []
    for k in np.nonzero(~above[:-1] & above[1:])[0]:
        a, b = v[k] - level, v[k + 1] - level
        found.append(t[k] + (t[k + 1] - t[k]) * a / (a - b))
    return found


def value_at(t, v, when):
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:g} outside the run")
    return float(np.interp(when, t, v))


def last_outside(t, v, centre, band, start, stop):
    """Last time in [start, stop] at which |v - centre| exceeds band, or start if never."""
    mask = (t >= start) & (t <= stop)
    if not np.any(mask):
        raise MeasureError("empty interval")
    outside = np.abs(v[mask] - centre) > band
    if not np.any(outside):
        return start
    index = np.nonzero(mask)[0][np.nonzero(outside)[0][-1]]
    if index + 1 >= len(t) or t[index + 1] > stop:
        raise MeasureError("still outside the band at the end of the interval")
    a = abs(v[index] - centre) - band
    b = abs(v[index + 1] - centre) - band
    return t[index] + (t[index + 1] - t[index]) * a / (a - b)


def mean_over(t, v, start, stop):
    mask = (t >= start) & (t <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("too few points to average")
    return float(np.trapezoid(v[mask], t[mask]) / (t[mask][-1] - t[mask][0]))


# ---------------------------------------------------------------------------------------
# benches

def gap(folder):
    """Settling of the residue (voltage across Cdl) after the gap starts at EN rising."""
    table = read_table(os.path.join(folder, "gap.dat"), ["time", "v(en)", "residue", "v(vddl)"])
    t = table["time"]
    t_gap = crossing(t, table["v(en)"], 0.5 * table["v(vddl)"][0])
    settle = last_outside(t, table["residue"], 0.0, WINDOW, t_gap, t[-1]) - t_gap
    return {
        "settle_ms": settle * 1e3,
        "residue_end_mv": table["residue"][-1] * 1e3,
    }


def window_edges(x, current):
    """Window edges from a sweep of x = V(E) - VDD/2 against the electrode current.

    The current is positive where the macro sinks from E (x above the window). The upper edge
    is where the sink current reaches EDGE_CURRENT, the lower one (a magnitude) where the
    source current does, each searched outwards from the point of least current.
    """
    order = np.argsort(x)
    x, current = x[order], current[order]
    centre = int(np.argmin(np.abs(current)))
    hi = lo = None
    for k in range(centre + 1, len(x)):
        if current[k] >= EDGE_CURRENT:
            a, b = current[k - 1], current[k]
            hi = x[k - 1] + (x[k] - x[k - 1]) * (EDGE_CURRENT - a) / (b - a)
            break
    for k in range(centre - 1, -1, -1):
        if current[k] <= -EDGE_CURRENT:
            a, b = current[k + 1], current[k]
            lo = x[k + 1] + (x[k] - x[k + 1]) * (-EDGE_CURRENT - a) / (b - a)
            break
    if hi is None or lo is None:
        raise MeasureError("the sweep does not reach 1 uA on both sides")
    return hi, -lo


def window(folder):
    """Window edges from a slow triangular sweep: down to the low end, up to the high end, back.

    Each edge is taken on the way up and on the way down and the two are averaged, so the
    loop's lag behind the ramp cancels to first order. The reference's own offset from VDD/2
    (the median of VREF - VDD/2 over the sweep) is printed too.
    """
    table = read_table(os.path.join(folder, "window.dat"), ["time", "x", "isink", "delta"])
    x, current = table["x"], table["isink"]
    low, high = int(np.argmin(x)), int(np.argmax(x))
    if not 0 < low < high < len(x) - 1:
        raise MeasureError("the sweep is not down, up and down again")
    rising = window_edges(x[low:high + 1], current[low:high + 1])
    falling = window_edges(np.concatenate((x[:low + 1], x[high:])),
                           np.concatenate((current[:low + 1], current[high:])))
    return {"edge_hi_mv": 0.5 * (rising[0] + falling[0]) * 1e3,
            "edge_lo_mv": 0.5 * (rising[1] + falling[1]) * 1e3,
            "vref_offset_mv": float(np.median(table["delta"])) * 1e3}


def leak(folder):
    table = read_table(os.path.join(folder, "leak.dat"), ["time", "ie"])
    t = table["time"]
    return {"ie_zero_na": mean_over(t, table["ie"], t[-1] - 100e-6, t[-1]) * 1e9}


def supply(folder, name, scale, unit):
    """Supply current averaged over the last 100 us, with the electrode idle in that window."""
    table = read_table(os.path.join(folder, f"{name}.dat"), ["time", "idd", "ie"])
    t = table["time"]
    start = t[-1] - 100e-6
    electrode = mean_over(t, table["ie"], start, t[-1])
    if abs(electrode) > IDLE_E_CURRENT:
        raise MeasureError(f"the electrode carries {electrode * 1e9:.3g} nA in the averaging "
                           "window, so the residue was not zero")
    return {f"idd_{unit}": mean_over(t, table["idd"], start, t[-1]) * scale}


def sleep(folder):
    """Asleep supply current, and the same less the current that IOC sources from it.

    IOC sinking into the pin is not drawn from the supply, so only its sourced part is taken
    off.
    """
    figures = supply(folder, "sleep", 1e9, "na")
    table = read_table(os.path.join(folder, "sleep.dat"), ["time", "idd", "iout"])
    t = table["time"]
    less = table["idd"] - np.maximum(table["iout"], 0.0)
    figures["idd_less_ioc_na"] = mean_over(t, less, t[-1] - 100e-6, t[-1]) * 1e9
    figures["ioc_na"] = mean_over(t, table["iout"], t[-1] - 100e-6, t[-1]) * 1e9
    return figures


def wake(folder):
    """Wake-up time and the charge that each enable edge puts into the electrode.

    Wake-up counts from EN rising to the later of PASS rising (the drivers' release) and VO
    settling for good within 10 mV of its value just before EN falls, so a macro whose release
    never comes fails. ENG opens the clamp earlier, and VO may settle before PASS. The time
    from PARK falling to PASS rising is the release's break before make. Charge is
    the macro's current into E integrated across each edge, less the leakage that the settled
    macro shows over the same length of time. The pin current is used rather than Cdl because
    the stimulator's last edge overlaps EN rising. The peak of that current in the 100 us
    after EN rises is printed too.
    """
    table = read_table(os.path.join(folder, "wake.dat"),
                       ["time", "v(en)", "pass", "park", "vo", "imacro", "v(vddl)", "v(vdd)"])
    t = table["time"]
    half = 0.5 * table["v(vddl)"][0]
    t_on = crossing(t, table["v(en)"], half, rising=True)
    t_off = crossing(t, table["v(en)"], half, rising=False, after=t_on)
    t_pass = crossing(t, table["pass"], 0.5 * table["v(vdd)"][0], rising=True, after=t_on)
    if t_pass > t_off:
        raise MeasureError("PASS did not rise while EN was high")
    # break before make: PARK lets go of the gates before PASS joins them to VO
    t_park = crossing(t, table["park"], 0.5 * table["v(vdd)"][0], rising=False, after=t_on)
    final = value_at(t, table["vo"], t_off - 1e-6)
    settled = last_outside(t, table["vo"], final, WAKE_BAND, t_on, t_off - 1e-6)
    wake_time = max(settled, t_pass) - t_on

    span = 100e-6
    if t_off - t_on < 3 * span or t[-1] - t_off < span:
        raise MeasureError("the run is too short around the enable edges")
    current = table["imacro"]
    leakage = mean_over(t, current, t_off - 1e-6 - span, t_off - 1e-6)

    def charge(start):
        return integral(t, current, start - 1e-6, start + span) - leakage * (span + 1e-6)

    awake = (t >= t_on) & (t <= t_on + span)
    return {"wake_us": wake_time * 1e6, "bbm_ns": (t_pass - t_park) * 1e9,
            "q_on_nc": charge(t_on) * 1e9,
            "q_off_nc": charge(t_off) * 1e9,
            "ipeak_on_ua": float(np.max(np.abs(current[awake]))) * 1e6}


def vdd_on(folder):
    """Charge into the electrode while VDD comes up, or dips and recovers, with EN high.

    The macro's pin current is integrated from the start of the run to 100 us after the later
    of the last PASS rising (the drivers' release) and VDD's last arrival within 1 % of its
    final value, less the settled leakage over the same time. A macro whose PASS never rises,
    or is low at the end, fails.
    """
    table = read_table(os.path.join(folder, "vdd_on.dat"), ["time", "pass", "imacro", "v(vdd)"])
    t = table["time"]
    supply = table["v(vdd)"]
    final = supply[-1]
    if table["pass"][-1] < 0.5 * final:
        raise MeasureError("PASS is low at the end of the run")
    rises = crossings(t, table["pass"], 0.5 * final)
    if not rises:
        raise MeasureError("PASS never rises")
    arrivals = crossings(t, supply, 0.99 * final)
    stop = max(rises[-1], arrivals[-1] if arrivals else 0.0) + 100e-6
    if t[-1] - stop < 50e-6:
        raise MeasureError("the run ends too soon after the release")
    current = table["imacro"]
    leakage = mean_over(t, current, t[-1] - 50e-6, t[-1])
    charge = integral(t, current, t[0], stop) - leakage * (stop - t[0])
    return {"q_nc": charge * 1e9, "t_pass_us": rises[0] * 1e6, "releases": float(len(rises))}


def track_cycle(path):
    """One run of the track bench: the residue sampled, IOC over the cycle and through the pulse.

    The run holds two pulses with the gap between them. IOC is read at the end of each pulse
    (the held value the cathodic phase sees) and just before EN falls at the gap's end, and
    the residue is averaged over the time SMP is high.
    """
    table = read_table(path, ["time", "iout", "residue", "v(en)", "v(smp)", "v(vddl)"])
    t = table["time"]
    half = 0.5 * table["v(vddl)"][0]
    falls = [crossing(t, table["v(en)"], half, rising=False)]
    falls.append(crossing(t, table["v(en)"], half, rising=False, after=falls[0] + 1e-6))
    gap = crossing(t, table["v(en)"], half, rising=True, after=falls[0])
    smp_on = crossing(t, table["v(smp)"], half, rising=True)
    smp_off = crossing(t, table["v(smp)"], half, rising=False, after=smp_on)
    if not falls[0] < gap < smp_on + 1e-6 < smp_off < falls[1]:
        raise MeasureError(f"{path}: the pulses, the gap and SMP are out of order")
    pulse_end = 210e-6
    if t[-1] < falls[1] + pulse_end:
        raise MeasureError(f"{path}: the run ends before the second pulse does")
    ioc = table["iout"]
    first = value_at(t, ioc, falls[0] + pulse_end)
    gap_end = value_at(t, ioc, falls[1] - 1e-6)
    second = value_at(t, ioc, falls[1] + pulse_end)
    return {"residue": mean_over(t, table["residue"], smp_on, smp_off),
            "change": second - first, "hold": second - gap_end}


def track(folder):
    """Gain, null and hold of the track from one sample at a positive and a negative residue.

    The gain is the difference of the two changes of IOC over the cycle divided by the
    difference of the two residues, in nA per mV per cycle. The null is the residue at which
    that straight line gives no change. The hold is the larger, by magnitude, of the two runs'
    changes of IOC from the gap's end to the end of the next pulse.
    """
    plus = track_cycle(os.path.join(folder, "track_pos.dat"))
    minus = track_cycle(os.path.join(folder, "track_neg.dat"))
    span = plus["residue"] - minus["residue"]
    if span < 10e-3:
        raise MeasureError(f"the two residues are only {span * 1e3:.3g} mV apart")
    gain = (plus["change"] - minus["change"]) / span
    hold = max(plus["hold"], minus["hold"], key=abs)
    figures = {"gain_na_mv": gain * 1e9 * 1e-3, "hold_na": hold * 1e9,
               "change_pos_na": plus["change"] * 1e9, "change_neg_na": minus["change"] * 1e9,
               "residue_pos_mv": plus["residue"] * 1e3, "residue_neg_mv": minus["residue"] * 1e3}
    # a track whose IOC does not follow the residue has no null, and the row that reads it
    # is left without a figure
    if gain > 0:
        figures["null_mv"] = (plus["residue"] - plus["change"] / gain) * 1e3
    return figures


def twin_gaps(path):
    """Every gap of a twin-track run after the first pulse: its end and the state there.

    A gap runs from EN rising to 1 us before EN falls again, or to the run's end. Each row
    holds the gap's end, the residue and IOC there, and the macro's charge into E over the gap.
    """
    table = read_table(path, ["time", "residue", "iout", "imacro", "v(en)", "v(vddl)"])
    t = table["time"]
    half = 0.5 * table["v(vddl)"][0]
    rises = crossings(t, table["v(en)"], half)
    falls = crossings(t, -table["v(en)"], -half)
    rows = []
    for start in rises[1:]:
        later = [fall for fall in falls if fall > start]
        stop = later[0] - 1e-6 if later else t[-1]
        rows.append({
            "end": stop,
            "residue": value_at(t, table["residue"], stop),
            "ioc": value_at(t, table["iout"], stop),
            "charge": integral(t, table["imacro"], start, stop),
        })
    if not rows:
        raise MeasureError(f"{path}: no gap after a pulse")
    return rows


def ioc_fs(folder):
    """IOC at full correction on the side the deck chose, as a magnitude on that side.

    A current of the wrong sign reads negative, so it fails a lower limit.
    """
    table = read_table(os.path.join(folder, "ioc_fs.dat"), ["time", "iout", "v(side)"])
    t = table["time"]
    side = table["v(side)"][-1]
    if abs(abs(side) - 1) > 1e-6:
        raise MeasureError(f"the side is {side:g}, not 1 or -1")
    return {"ioc_na": side * mean_over(t, table["iout"], t[-1] - 50e-6, t[-1]) * 1e9}


def smp(folder):
    """Charge into the electrode at each SMP edge, less the leakage of the settled macro.

    The macro's pin current is integrated from 1 us before each edge to 50 us after it. The
    leakage is the mean over the last 100 us, after SMP has fallen.
    """
    table = read_table(os.path.join(folder, "smp.dat"), ["time", "v(smp)", "imacro", "v(vddl)"])
    t = table["time"]
    half = 0.5 * table["v(vddl)"][0]
    rise = crossing(t, table["v(smp)"], half, rising=True)
    fall = crossing(t, table["v(smp)"], half, rising=False, after=rise)
    span = 50e-6
    if fall - rise < 2 * span or t[-1] - 100e-6 < fall + span:
        raise MeasureError("the run is too short around the SMP edges")
    current = table["imacro"]
    leakage = mean_over(t, current, t[-1] - 100e-6, t[-1])

    def charge(edge):
        return integral(t, current, edge - 1e-6, edge + span) - leakage * (span + 1e-6)

    return {"q_rise_nc": charge(rise) * 1e9, "q_fall_nc": charge(fall) * 1e9}


def integral(t, v, start, stop):
    if start < t[0] or stop > t[-1]:
        raise MeasureError("integral outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.trapezoid(values, times))


def loop_gain(vx, vy, iprobe):
    """Middlebrook's double injection at a break x|y.

    vx, vy: node voltages with the series source (x minus y) driven; iprobe: current through
    that source from x to y with a unit current injected into y. Returns T(jw).
    """
    tv = -vx / vy
    ti = -iprobe / (1 + iprobe)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, gain, unstable_poles=0):
    """Least phase margin over every unity crossing of |T|, and the gain margin.

    T must be real and positive at the lowest frequency (negative feedback at DC). Nyquist's
    criterion is then checked from the Bode data: every crossing of an odd multiple of 180 deg
    with |T| above one is one encirclement of -1, counter-clockwise when the phase rises. A
    stable closed loop needs as many counter-clockwise encirclements as the broken loop has
    poles in the right half plane (`unstable_poles`, which the bench states), otherwise the
    measurement fails. The phase margin at a crossing is the phase distance to the nearest odd
    multiple of 180 deg. The gain margin is the least 1/|T| where the phase crosses an odd
    multiple of 180 deg with |T| below one, or 1/|T| at the top of the sweep (a lower bound)
    where it never does.
    """
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain has phase {phase[0]:.0f} deg at the lowest frequency, "
                           "which is positive feedback")

    margins = []
    last = 0
    for k in range(1, len(freq)):
        a, b = math.log(magnitude[k - 1]), math.log(magnitude[k])
        if (a >= 0) != (b >= 0):
            crossing = phase[k - 1] + (phase[k] - phase[k - 1]) * a / (a - b)
            margins.append(180 - abs((crossing + 180) % 360 - 180))
            last = k
    if not margins:
        raise MeasureError("loop gain does not cross one")
    # A loop stated to have no unstable pole whose phase climbs past +90 deg before it crosses
    # one has an unstated pole in the right half plane, or a band of positive feedback, which
    # the encirclement count alone can miss.
    lead = float(np.max(phase[:last + 1]))
    if unstable_poles == 0 and lead > 90:
        raise MeasureError(f"loop gain reaches {lead:.0f} deg below the crossover, a band of "
                           "positive feedback, so no phase margin can be read")

    encirclements = 0
    gains = []
    for k in range(1, len(freq)):
        turn_a = math.floor((phase[k - 1] - 180) / 360)
        turn_b = math.floor((phase[k] - 180) / 360)
        if turn_a == turn_b:
            continue
        odd = 180 + 360 * max(turn_a, turn_b)
        share = (odd - phase[k - 1]) / (phase[k] - phase[k - 1])
        level = math.exp(math.log(magnitude[k - 1])
                         + (math.log(magnitude[k]) - math.log(magnitude[k - 1])) * share)
        if level > 1:
            encirclements += 1 if phase[k] > phase[k - 1] else -1
        else:
            gains.append(-20 * math.log10(level))
    if encirclements != unstable_poles:
        raise MeasureError(f"T encircles -1 {encirclements} times counter-clockwise against "
                           f"{unstable_poles} open-loop poles in the right half plane, so the "
                           "closed loop is unstable or the loop is not the one stated")
    if not gains:
        gains.append(-20 * math.log10(magnitude[-1]))
    return min(margins), min(gains)


def stb(folder, name, unstable_poles=0):
    """Least phase margin over the operating points that the deck wrote (name_0.dat, ...)."""
    margins = []
    gains = []
    index = 0
    while os.path.isfile(os.path.join(folder, f"{name}_{index}.dat")):
        table = read_table(os.path.join(folder, f"{name}_{index}.dat"),
                           ["frequency", "vxr", "vxi", "vyr", "vyi", "ir", "ii"])
        gain = loop_gain(table["vxr"] + 1j * table["vxi"], table["vyr"] + 1j * table["vyi"],
                         table["ir"] + 1j * table["ii"])
        margin, gain_margin = phase_margin(table["frequency"], gain, unstable_poles)
        margins.append(margin)
        gains.append(gain_margin)
        index += 1
    if not margins:
        raise MeasureError(f"no {name}_0.dat")
    return {"pm_deg": min(margins), "gm_db": min(gains)}


def startup(folder):
    """Start-up time of the bias, judged against an EN-high operating point solved apart.

    The deck writes the operating point's branch voltage (startup_op.dat) and the transient
    from sleep (startup.dat). A reference below FLOOR_V means the operating point found the
    zero-current state, so the run fails rather than calling a dead bias started. A bias that
    has not settled by the end of the run is given the run's length after EN, a lower bound of
    its start-up time that is far beyond the limit.
    """
    reference = read_table(os.path.join(folder, "startup_op.dat"), ["vres"], min_rows=1)["vres"][0]
    if reference < STARTUP_FLOOR_V:
        raise MeasureError(f"EN-high operating point carries no bias current ({reference:g} V)")
    table = read_table(os.path.join(folder, "startup.dat"), ["time", "v(en)", "vres", "v(vddl)"])
    t = table["time"]
    t_on = crossing(t, table["v(en)"], 0.5 * table["v(vddl)"][0])
    if abs(table["vres"][-1] - reference) > 0.1 * reference:
        # not started by the end of the run: the run's length after EN is a lower bound
        return {"t_start_us": (t[-1] - t_on) * 1e6}
    started = last_outside(t, table["vres"], reference, 0.1 * reference, t_on, t[-1])
    return {"t_start_us": (started - t_on) * 1e6}


BENCHES = {
    "gap": gap,
    "window": window,
    "leak": leak,
    "active": lambda folder: supply(folder, "active", 1e6, "ua"),
    "sleep": sleep,
    "vddl_loss": lambda folder: supply(folder, "vddl_loss", 1e9, "na"),
    "vdd_ramp": lambda folder: supply(folder, "vdd_ramp", 1e9, "na"),
    "wake": wake,
    # The amplifier's shunt arm returns to VREF, and with the amplifier's gain behind it that is
    # a negative conductance on the buffer's output. The buffer's broken loop therefore has one
    # pole in the right half plane, which its closed loop must encircle once.
    "buf_stb": lambda folder: stb(folder, "buf_stb", unstable_poles=1),
    "amp_stb": lambda folder: stb(folder, "amp_stb"),
    "loop_stb": lambda folder: stb(folder, "loop_stb"),
    "startup": startup,
    "vdd_on": vdd_on,
    "core_stb": lambda folder: stb(folder, "core_stb"),
    "track": track,
    "ioc_fs": ioc_fs,
    "smp": smp,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.stderr.write(f"usage: measure.py {{{'|'.join(BENCHES)}}}\n")
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        sys.stderr.write(f"measure.py {argv[1]}: {error}\n")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
