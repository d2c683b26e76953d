import math
import os
import sys
from pathlib import Path

from thruvo.errors import ThruvoError
from thruvo.tools import read_text

# Output level: within 10% of a rail, as in the sign-off logic check
LEVEL = 0.1


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file, by name, as tuples of floats.

    The decks write with wr_singlescale and wr_vecnames, so the first line names the
    columns and must equal columns. Every row must hold one finite number a column.
    """
    path = Path(path)
    text = read_text(path)
    if not text.strip():
        raise ThruvoError(f"{path} is empty")

    # A file cut short can end inside a number that still parses
    if not text.endswith("\n"):
        raise ThruvoError(f"{path} does not end with a newline, so it may be truncated")

    lines = text.splitlines()
    header = lines[0].split()
    if header != list(columns):
        raise ThruvoError(f"{path} has columns {' '.join(header)}, not {' '.join(columns)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise ThruvoError(f"{path} line {number} has {len(fields)} fields, not {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ThruvoError(f"{path} line {number} does not parse: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ThruvoError(f"{path} line {number} holds a value that is not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise ThruvoError(f"{path} has {len(rows)} data rows, fewer than 2")

    data = {name: tuple(row[index] for row in rows) for index, name in enumerate(columns)}
    check_increasing(data[columns[0]], f"{path} column {columns[0]}")
    return data


def check_increasing(xs, what):
    for index in range(1, len(xs)):
        if not xs[index] > xs[index - 1]:
            raise ThruvoError(f"{what} does not increase at row {index + 1} ({xs[index - 1]!r} then {xs[index]!r})")


def check_length(xs, ys):
    if len(xs) != len(ys) or len(xs) < 2:
        raise ThruvoError(f"curves of {len(xs)} and {len(ys)} points; need two equal ones of at least 2")


def supply(values, what):
    """The one supply voltage of a column that must hold it throughout."""
    vdd = values[0]
    if not vdd > 0:
        raise ThruvoError(f"{what} is {vdd!r}, not a positive supply")
    if max(values) - min(values) > 1e-6 * vdd:
        raise ThruvoError(f"{what} moves from {min(values)!r} to {max(values)!r}; the supply must be constant")
    return vdd


def crossings(xs, ys, level):
    """Where ys crosses level, as (x, sense) with sense 'rise' or 'fall', interpolated linearly.

    Samples exactly on the level belong to neither side, so a curve that touches the
    level and returns does not cross.
    """
    check_length(xs, ys)
    found = []
    last = None
    for index, y in enumerate(ys):
        if y == level:
            continue
        if last is not None and (y > level) != (ys[last] > level):
            x0, y0, x1 = xs[last], ys[last], xs[index]
            x = x0 + (level - y0) * (x1 - x0) / (y - y0)
            found.append((x, "rise" if y > level else "fall"))
        last = index
    return found


def switching_threshold(vin, vout):
    """The input voltage where the transfer curve crosses vout = vin, once."""
    difference = [output - input for input, output in zip(vin, vout)]
    found = crossings(vin, difference, 0.0)
    if not found:
        raise ThruvoError("the transfer curve never crosses v(y) = v(a)")
    if len(found) > 1:
        places = ", ".join(f"{x:.6g} V" for x, _ in found)
        raise ThruvoError(f"the transfer curve crosses v(y) = v(a) {len(found)} times, at {places}")
    return found[0][0]


def greatest_slope(xs, ys):
    """The greatest |dy/dx| between neighbouring samples."""
    check_length(xs, ys)
    check_increasing(xs, "the sweep")
    return max(abs((ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i])) for i in range(len(xs) - 1))


def transfer_figures(vin, vout, vdd):
    """vm_ratio and gain of an inverting transfer curve swept from 0 to vdd."""
    check_length(vin, vout)
    if vin[0] > LEVEL * vdd or vin[-1] < (1 - LEVEL) * vdd:
        raise ThruvoError(f"the sweep runs from {vin[0]:.6g} V to {vin[-1]:.6g} V, not 0 to VDD = {vdd:.6g} V")
    if vout[0] < (1 - LEVEL) * vdd or vout[-1] > LEVEL * vdd:
        raise ThruvoError(
            f"the output runs from {vout[0]:.6g} V to {vout[-1]:.6g} V, not from high to low as an inverter's"
        )
    return [
        ("vm_ratio", switching_threshold(vin, vout) / vdd),
        ("gain", greatest_slope(vin, vout)),
    ]


def edge_delays(time, vin, vout, level):
    """Delay of each input edge to the output edge it causes, both at level.

    Returns (input sense, delay) in order of time. Each input crossing must be followed by
    exactly one output crossing of the opposite sense before the next input crossing, and
    the output must not cross before the first input crossing.
    """
    inputs = crossings(time, vin, level)
    outputs = crossings(time, vout, level)
    if not inputs:
        raise ThruvoError(f"the input never crosses {level:.6g} V")
    early = [t for t, _ in outputs if t < inputs[0][0]]
    if early:
        raise ThruvoError(f"the output crosses {level:.6g} V at {early[0]:.6g} s, before any input edge")

    delays = []
    for index, (start, sense) in enumerate(inputs):
        end = inputs[index + 1][0] if index + 1 < len(inputs) else math.inf
        following = [(t, s) for t, s in outputs if start <= t < end]
        if len(following) != 1:
            raise ThruvoError(
                f"the input {sense} at {start:.6g} s is followed by {len(following)} output crossings, not 1"
            )
        t, output_sense = following[0]
        if output_sense == sense:
            raise ThruvoError(f"the output follows the input {sense} at {start:.6g} s without inverting")
        delays.append((sense, t - start))
    return delays


def slews(time, v, low, high):
    """10% to 90% transition time of each output edge, as (sense, seconds) in order of time."""
    lows = crossings(time, v, low)
    highs = crossings(time, v, high)
    if len(lows) != len(highs):
        raise ThruvoError(f"{len(lows)} crossings of {low:.6g} V but {len(highs)} of {high:.6g} V")
    found = []
    for (t_low, sense_low), (t_high, sense_high) in zip(lows, highs):
        if sense_low != sense_high:
            raise ThruvoError(f"an edge crosses {low:.6g} V and {high:.6g} V in opposite senses")
        width = t_high - t_low if sense_low == "rise" else t_low - t_high
        if width <= 0:
            raise ThruvoError(f"an output {sense_low} crosses its levels out of order near {t_low:.6g} s")
        found.append((sense_low, width))
    return found


def integral(xs, ys):
    """Trapezoid integral of ys over xs."""
    check_length(xs, ys)
    check_increasing(xs, "the time axis")
    return sum((xs[i + 1] - xs[i]) * (ys[i + 1] + ys[i]) / 2 for i in range(len(xs) - 1))


def energy_per_transition(time, vout, vsupply, isupply, vdd):
    """Supply energy over the whole run, divided by the output transitions in it.

    isupply is the ngspice branch current of the supply source, negative while it delivers.
    The run must end in its starting output state, so that it holds whole cycles.
    """
    transitions = crossings(time, vout, vdd / 2)
    if len(transitions) < 2:
        raise ThruvoError(f"the output makes {len(transitions)} transitions; an energy needs a whole cycle")
    first, last = state(vout[0], vdd), state(vout[-1], vdd)
    if first is None or first != last:
        raise ThruvoError(
            f"the output starts at {vout[0]:.6g} V and ends at {vout[-1]:.6g} V, not at the same rail"
        )
    power = [-v * i for v, i in zip(vsupply, isupply)]
    energy = integral(time, power)
    if not energy > 0:
        raise ThruvoError(f"the supply delivers {energy!r} J over the run; the current sense is wrong")
    return energy / len(transitions)


def state(v, vdd):
    if v <= LEVEL * vdd:
        return "low"
    if v >= (1 - LEVEL) * vdd:
        return "high"
    return None


def delay_figures(time, vin, vout, vdd):
    """tpd_ps, tphl_ps, tplh_ps of an inverting stage, one edge of each sense."""
    delays = edge_delays(time, vin, vout, vdd / 2)
    by_sense = {}
    for sense, delay in delays:
        by_sense.setdefault(sense, []).append(delay)
    counts = {sense: len(by_sense.get(sense, [])) for sense in ("rise", "fall")}
    if counts != {"rise": 1, "fall": 1}:
        raise ThruvoError(f"need one input rise and one input fall, found {counts['rise']} and {counts['fall']}")

    # input rising makes the output fall
    tphl = by_sense["rise"][0]
    tplh = by_sense["fall"][0]
    return [
        ("tpd_ps", (tphl + tplh) / 2 * 1e12),
        ("tphl_ps", tphl * 1e12),
        ("tplh_ps", tplh * 1e12),
    ]


def slew_figures(time, v, vdd, prefix=""):
    found = {}
    for sense, width in slews(time, v, LEVEL * vdd, (1 - LEVEL) * vdd):
        if sense in found:
            raise ThruvoError(f"more than one {prefix}{sense}")
        found[sense] = width
    if set(found) != {"rise", "fall"}:
        raise ThruvoError(f"need one {prefix}rise and one {prefix}fall, found {', '.join(sorted(found)) or 'none'}")
    return [(f"{prefix}slew_rise_ps", found["rise"] * 1e12), (f"{prefix}slew_fall_ps", found["fall"] * 1e12)]


# Benches: the file each writes, its columns, and its figures
def dc_bench(folder):
    data = read_wrdata(Path(folder) / "vtc.txt", ["v-sweep", "v(a)", "v(y)", "v(vdd)"])
    vdd = supply(data["v(vdd)"], "v(vdd)")
    return transfer_figures(data["v(a)"], data["v(y)"], vdd)


def tran_bench(folder):
    data = read_wrdata(Path(folder) / "tran.txt", ["time", "v(a)", "v(y)", "v(vdut)", "i(vdut)"])
    time, vout = data["time"], data["v(y)"]
    vdd = supply(data["v(vdut)"], "v(vdut)")
    figures = delay_figures(time, data["v(a)"], vout, vdd)
    figures += slew_figures(time, vout, vdd)
    figures += slew_figures(time, data["v(a)"], vdd, "input_")
    energy = energy_per_transition(time, vout, data["v(vdut)"], data["i(vdut)"], vdd)
    figures.append(("energy_fj", energy * 1e15))
    return figures


# CML benches: values are read this long before each input edge and at the end
CML_SETTLED = 100e-12

# A cell driven by a cmos2cml_x1 source is read this long before the differential crossing:
# the source moved A_N up to one inverter delay before A until its splitter went in, and
# since then its tail's kick reaches VBN, and every tail on it, about 150 ps before its
# crossing at ss
CML_SOURCE_SETTLED = 300e-12

# A level counts as settled when it moved less than this share of VDD over the span before it
CML_STEADY_SPAN = 200e-12
CML_STEADY_SHARE = 0.01


def value_at(time, values, when):
    """values linearly interpolated at time when, which must lie within the run."""
    if not time[0] <= when <= time[-1]:
        raise ThruvoError(f"time {when:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    for index in range(1, len(time)):
        if time[index] >= when:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = values[index - 1], values[index]
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return values[-1]


def steady(time, values, when, vdd, what):
    """The value at when, after checking that it no longer moves."""
    now = value_at(time, values, when)
    before = value_at(time, values, when - CML_STEADY_SPAN)
    if abs(now - before) > CML_STEADY_SHARE * vdd:
        raise ThruvoError(
            f"{what} moved {abs(now - before) * 1e3:.1f} mV in the {CML_STEADY_SPAN * 1e12:.0f} ps before"
            f" {when * 1e12:.0f} ps, more than {CML_STEADY_SHARE:.0%} of VDD; it has not settled"
        )
    return now


def cml_settle_times(time, vin, vdd, level=None, settled=CML_SETTLED):
    """Input edges at level, which must be one rise then one fall, and the three settled times.

    level is VDD/2 unless given, 0 for a differential input. The settled times are settled
    before the rise, settled before the fall and the end of the run.
    """
    edges = crossings(time, vin, vdd / 2 if level is None else level)
    senses = [sense for _, sense in edges]
    if senses != ["rise", "fall"]:
        raise ThruvoError(f"the input must rise once and then fall once; it does {', '.join(senses) or 'nothing'}")
    (rise, _), (fall, _) = edges
    return edges, [rise - settled, fall - settled, time[-1]]


def swing_figures(time, outputs, vin, vdd, level=None, settled=CML_SETTLED):
    """swing_mv of each output on each input edge, in the order of outputs, rise before fall.

    outputs is a list of (name, values, follows), where follows is True for an output that
    goes with the input (Y = A) and False for its complement. An output that moves the
    wrong way on an edge fails, since its swing would then be judged on a wrong edge.
    level and settled are as in cml_settle_times.
    """
    _, times = cml_settle_times(time, vin, vdd, level, settled)
    figures = []
    for name, values, follows in outputs:
        levels = [steady(time, values, when, vdd, name) for when in times]
        for edge, (before, after) in zip(("rise", "fall"), zip(levels, levels[1:])):
            up = after > before
            if up != (follows == (edge == "rise")):
                raise ThruvoError(
                    f"{name} goes {'up' if up else 'down'} on the input {edge}"
                    f" ({before:.4f} V to {after:.4f} V), against its function"
                )
            figures.append(("swing_mv", abs(after - before) * 1e3))
    return figures


def tail_figures(time, isupply, vin, vdd, level=None, settled=CML_SETTLED):
    """tail_ua, the cell's supply current in each state: input low, then input high.

    Each is the mean over CML_STEADY_SPAN before the settled time. The source's current
    flows into its positive node, so the cell draws its negative.
    """
    _, times = cml_settle_times(time, vin, vdd, level, settled)
    figures = []
    for when in times[:2]:
        start = when - CML_STEADY_SPAN
        inside = [(t, -i) for t, i in zip(time, isupply) if start <= t <= when]
        if len(inside) < 2:
            raise ThruvoError(f"fewer than 2 samples between {start * 1e12:.0f} and {when * 1e12:.0f} ps")
        xs, ys = zip(*inside)
        figures.append(("tail_ua", integral(xs, ys) / (xs[-1] - xs[0]) * 1e6))
    return figures


def differential_delay_figures(time, vin, positive, negative, vdd, level=None):
    """delay_ps from each input edge at VDD/2 (or level) to the differential output's crossing it causes.

    Output crossings are paired with input edges by count and sense, never by nearness,
    so a missing or extra crossing fails.
    """
    edges, _ = cml_settle_times(time, vin, vdd, level)
    difference = [p - n for p, n in zip(positive, negative)]
    return paired_delay_figures(edges, crossings(time, difference, 0.0), "differential output")


def paired_delay_figures(edges, outputs, what):
    """delay_ps from each input edge to the output crossing of the same count, which must have its sense."""
    if len(outputs) != len(edges):
        raise ThruvoError(f"{len(edges)} input edges but {len(outputs)} {what} crossings")
    figures = []
    for (start, sense), (end, output_sense) in zip(edges, outputs):
        if output_sense != sense:
            raise ThruvoError(f"the {what} {output_sense}s where the input {sense}s; Y = A")
        if not end > start:
            raise ThruvoError(f"the {what} crosses at {end * 1e12:.1f} ps, before the input at {start * 1e12:.1f} ps")
        figures.append(("delay_ps", (end - start) * 1e12))
    return figures


def cmos2cml_tran_bench(folder):
    """Swing, tail and delay, and the skew of the splitter's AT, which drives XMA, against AN, which drives XMB."""
    columns = ["time", "v(a)", "v(y)", "v(y_n)", "v(xdut.at)", "v(xdut.an)", "v(vdut)", "i(vdut)"]
    data = read_wrdata(Path(folder) / "tran.txt", columns)
    time, vin = data["time"], data["v(a)"]
    vdd = supply(data["v(vdut)"], "v(vdut)")
    outputs = [("Y", data["v(y)"], True), ("Y_N", data["v(y_n)"], False)]
    figures = swing_figures(time, outputs, vin, vdd)
    figures += tail_figures(time, data["i(vdut)"], vin, vdd)
    figures += differential_delay_figures(time, vin, data["v(y)"], data["v(y_n)"], vdd)
    figures += skew_figures(time, vin, data["v(xdut.at)"], data["v(xdut.an)"], vdd)
    return figures


def skew_figures(time, vin, true, complement, vdd):
    """skew_ps of a splitter on each input edge: its true output's crossing of VDD/2 less its complement's.

    true follows the input and complement inverts it. Each output's crossings are paired
    with the input edges by count and sense, so a missing, extra or swapped crossing fails.
    A positive skew is a true output that crosses late.
    """
    edges, _ = cml_settle_times(time, vin, vdd)
    inverted = [(t, {"rise": "fall", "fall": "rise"}[sense]) for t, sense in edges]
    found = {}
    for name, values, wanted in (("true", true, edges), ("complement", complement, inverted)):
        outputs = crossings(time, values, vdd / 2)
        if len(outputs) != len(wanted):
            raise ThruvoError(f"{len(wanted)} input edges but {len(outputs)} crossings of the splitter's {name} output")
        for (start, sense), (_, output_sense) in zip(wanted, outputs):
            if output_sense != sense:
                raise ThruvoError(
                    f"the splitter's {name} output {output_sense}s near {start * 1e12:.1f} ps where it should {sense}"
                )
        found[name] = [t for t, _ in outputs]
    return [("skew_ps", (t - c) * 1e12) for t, c in zip(found["true"], found["complement"])]


def cmlbuf_tran_bench(folder):
    data = read_wrdata(Path(folder) / "tran.txt", ["time", "v(a)", "v(a_n)", "v(y)", "v(y_n)", "v(vdut)", "i(vdut)"])
    time = data["time"]
    vdd = supply(data["v(vdut)"], "v(vdut)")

    # the input is A - A_N, crossing 0
    vin = [p - n for p, n in zip(data["v(a)"], data["v(a_n)"])]
    outputs = [("Y", data["v(y)"], True), ("Y_N", data["v(y_n)"], False)]
    figures = swing_figures(time, outputs, vin, vdd, 0.0, CML_SOURCE_SETTLED)
    figures += tail_figures(time, data["i(vdut)"], vin, vdd, 0.0, CML_SOURCE_SETTLED)
    figures += differential_delay_figures(time, vin, data["v(y)"], data["v(y_n)"], vdd, 0.0)
    return figures


# cml2cmos_x1: MID in each settled state, A low, A high, A low again
MID_STATES = ("mid_high_ratio", "mid_low_ratio", "mid_high_ratio")


def mid_level_figures(time, vin, mid, vdd, settled=CML_SETTLED):
    """MID as a share of VDD in each settled state, in time order.

    vin is the differential input A - A_N. A state's figure is named by what MID must be
    there, so a MID that does not invert is judged as it is. settled is as in
    cml_settle_times.
    """
    _, times = cml_settle_times(time, vin, vdd, 0.0, settled)
    return [(name, steady(time, mid, when, vdd, "MID") / vdd) for name, when in zip(MID_STATES, times)]


def check_cmos_follows(time, vin, vout, vdd, settled=CML_SETTLED):
    """The CMOS output within LEVEL of the rail that the input calls for, in each settled state."""
    _, times = cml_settle_times(time, vin, vdd, 0.0, settled)
    for high, when in zip((False, True, False), times):
        value = steady(time, vout, when, vdd, "Y")
        if state(value, vdd) != ("high" if high else "low"):
            raise ThruvoError(
                f"Y is {value:.4f} V at {when * 1e12:.0f} ps with A {'high' if high else 'low'},"
                f" not within {LEVEL:.0%} of {'VDD' if high else 'VSS'}; Y = A"
            )


def cml2cmos_tran_bench(folder):
    data = read_wrdata(Path(folder) / "tran.txt", ["time", "v(a)", "v(a_n)", "v(xdut.mid)", "v(y)", "v(vdd)"])
    time, vout = data["time"], data["v(y)"]
    vdd = supply(data["v(vdd)"], "v(vdd)")
    vin = [p - n for p, n in zip(data["v(a)"], data["v(a_n)"])]
    figures = mid_level_figures(time, vin, data["v(xdut.mid)"], vdd, CML_SOURCE_SETTLED)
    check_cmos_follows(time, vin, vout, vdd, CML_SOURCE_SETTLED)
    edges, _ = cml_settle_times(time, vin, vdd, 0.0)
    figures += paired_delay_figures(edges, crossings(time, vout, vdd / 2), "output")
    return figures


# cmlbias_dc: the drain voltages of the mirror row, and the share of the tail current at
# 0.6 V that marks the knee
MIRROR_DRAINS = (0.25, 0.6)
KNEE_SHARE = 0.95


def sweep_value(sweep, values, at, what):
    """values at the swept voltage at, which the sweep must reach."""
    if not sweep[0] <= at <= sweep[-1]:
        raise ThruvoError(
            f"the {what} sweep runs from {sweep[0]:.4g} V to {sweep[-1]:.4g} V and does not reach {at:.4g} V"
        )
    return value_at(sweep, values, at)


def knee(sweep, tail, level):
    """The swept voltage where tail first reaches level, interpolated from the sample before."""
    for index, current in enumerate(tail):
        if current < level:
            continue
        if index == 0:
            raise ThruvoError(
                f"the tail carries {current * 1e6:.4g} uA at the sweep's start, {sweep[0]:.4g} V,"
                f" already {level * 1e6:.4g} uA; its knee lies outside the sweep"
            )
        v0, v1 = sweep[index - 1], sweep[index]
        i0 = tail[index - 1]
        return v0 + (level - i0) * (v1 - v0) / (current - i0)
    raise ThruvoError(f"the tail current never reaches {level * 1e6:.4g} uA")


def mirror_figures(sweep, tail, swref, vdd):
    """tail_ua at each of MIRROR_DRAINS, knee_mv and swref_mv of the bias cell's drain sweep.

    tail is the current into the replica tail, in A.
    """
    check_length(sweep, tail)
    check_increasing(sweep, "the drain sweep")
    currents = [sweep_value(sweep, tail, drain, "drain") for drain in MIRROR_DRAINS]
    full = currents[-1]
    if not full > 0:
        raise ThruvoError(f"the tail carries {full * 1e6:.4g} uA at {MIRROR_DRAINS[-1]:g} V, no current")
    figures = [("tail_ua", current * 1e6) for current in currents]
    figures.append(("knee_mv", knee(sweep, tail, KNEE_SHARE * full) * 1e3))
    figures.append(("swref_mv", (vdd - sweep_value(sweep, swref, MIRROR_DRAINS[-1], "drain")) * 1e3))
    return figures


def cmlbias_dc_bench(folder):
    data = read_wrdata(Path(folder) / "dc.txt", ["v-sweep", "i(vdrain)", "v(vbn)", "v(swref)", "v(vdd)"])
    vdd = supply(data["v(vdd)"], "v(vdd)")

    # the source's current flows into the drain, so the tail sinks its negative
    tail = [-current for current in data["i(vdrain)"]]
    return mirror_figures(data["v-sweep"], tail, data["v(swref)"], vdd)


# cmlbias_startup: the run has settled when the tail moves less than this share of its
# final current over the last part of the run, and starts when it first crosses a share
SETTLED_PART = 0.1
SETTLED_SHARE = 0.005
STARTED_SHARE = 0.9


def startup_time(time, tail):
    """The time the tail first rises through STARTED_SHARE of its final current, in s.

    The final current is the current at the end of the run, which must have settled.
    """
    check_length(time, tail)
    check_increasing(time, "the time axis")
    final = tail[-1]
    if not final > 0:
        raise ThruvoError(f"the tail carries {final * 1e6:.4g} uA at the end of the run, no current")

    # the last part of the run, from its interpolated start
    start = time[-1] - SETTLED_PART * (time[-1] - time[0])
    last = [value_at(time, tail, start)] + [current for t, current in zip(time, tail) if t > start]
    moved = max(last) - min(last)
    if not moved < SETTLED_SHARE * final:
        raise ThruvoError(
            f"the tail moves {moved * 1e6:.4g} uA over the last {SETTLED_PART:.0%} of the run, not less than"
            f" {SETTLED_SHARE:.1%} of its final {final * 1e6:.4g} uA; it has not settled"
        )

    level = STARTED_SHARE * final
    found = crossings(time, tail, level)
    if not found:
        raise ThruvoError(f"the tail never crosses {STARTED_SHARE:.0%} of its final {final * 1e6:.4g} uA")
    when, sense = found[0]
    if sense != "rise":
        raise ThruvoError(
            f"the tail starts above {STARTED_SHARE:.0%} of its final {final * 1e6:.4g} uA and first falls"
            f" through it at {when * 1e9:.4g} ns; it never rises to it"
        )
    return when


def cmlbias_startup_bench(folder):
    data = read_wrdata(Path(folder) / "startup.txt", ["time", "i(vdrain)", "v(vbn)", "v(vdd)"])
    tail = [-current for current in data["i(vdrain)"]]
    return [("startup_ns", startup_time(data["time"], tail) * 1e9)]


def corner_values(rows, corners, figures):
    """{figure: [(value, corner)]} of rows (corner, figure, value) for each of figures.

    Other figures are passed over. Every corner named must give each figure, each value a
    finite number.
    """
    if not corners:
        raise ThruvoError("no corners to pick over")
    found = {figure: [] for figure in figures}
    for corner, figure, value in rows:
        if figure not in found:
            continue
        if corner not in corners:
            raise ThruvoError(f"{figure} of corner {corner!r}, which is not one of {', '.join(corners)}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ThruvoError(f"{figure} at {corner} is {value!r}, not a finite number")
        found[figure].append((value, corner))
    for figure, values in found.items():
        missing = [corner for corner in corners if corner not in {where for _, where in values}]
        if missing:
            raise ThruvoError(f"no {figure} at {', '.join(missing)}")
    return found


def level_picks(rows, corners):
    """The least mid_high_ratio and the greatest mid_low_ratio over edges and corners.

    rows are (corner, figure, value) of cml2cmos_x1_tran or cml2cmos_x2_tran. Returns
    [(figure, value, corner)] for mid_high_ratio, then mid_low_ratio.
    """
    found = corner_values(rows, corners, ("mid_high_ratio", "mid_low_ratio"))

    # the first of equal values stands
    high = min(found["mid_high_ratio"], key=lambda item: item[0])
    low = max(found["mid_low_ratio"], key=lambda item: item[0])
    return [("mid_high_ratio", *high), ("mid_low_ratio", *low)]


# Two outputs, each on two edges
SWINGS_PER_CORNER = 4


def swing_picks(rows, corners, count=SWINGS_PER_CORNER):
    """The least and the greatest swing_mv over outputs, edges and corners.

    rows are (corner, figure, value) of a CML cell's tran bench, count swing_mv rows at
    each corner, one for each output and edge. Returns [(name, value, corner)] for the
    least, then the greatest.
    """
    found = corner_values(rows, corners, ("swing_mv",))["swing_mv"]
    for corner in corners:
        given = sum(1 for _, where in found if where == corner)
        if given != count:
            raise ThruvoError(f"{given} swing_mv values at {corner}, not {count}, one for each output and edge")

    # the first of equal values stands
    least = min(found, key=lambda item: item[0])
    greatest = max(found, key=lambda item: item[0])
    return [("least_swing_mv", *least), ("greatest_swing_mv", *greatest)]


# cmlbias_dc prints a tail current at each of its two drain voltages
TAILS_PER_CORNER = 2


def counted_values(rows, corners, figure, count, what):
    """[(value, corner)] of figure, count of them at each corner."""
    found = corner_values(rows, corners, (figure,))[figure]
    for corner in corners:
        given = sum(1 for _, where in found if where == corner)
        if given != count:
            raise ThruvoError(f"{given} {figure} values at {corner}, not {count}, {what}")
    return found


def tail_picks(rows, corners):
    """The least and the greatest tail_ua of cmlbias_dc over drain voltages and corners.

    Returns [(name, value, corner)] for the least, then the greatest.
    """
    found = counted_values(rows, corners, "tail_ua", TAILS_PER_CORNER, "one for each drain voltage")

    # the first of equal values stands
    least = min(found, key=lambda item: item[0])
    greatest = max(found, key=lambda item: item[0])
    return [("least_tail_ua", *least), ("greatest_tail_ua", *greatest)]


def ripple_pick(rows, corners):
    """The greatest vbn_ripple_mv of the chain's rate bench over corners, as (name, value, corner)."""
    found = counted_values(rows, corners, "vbn_ripple_mv", 1, "one for the bench's one rate")

    # the first of equal values stands
    return ("greatest_vbn_ripple_mv", *max(found, key=lambda item: item[0]))


def startup_pick(rows, corners):
    """The greatest startup_ns of cmlbias_startup over corners, as (name, value, corner)."""
    found = counted_values(rows, corners, "startup_ns", 1, "one for the bench's one run")

    # the first of equal values stands
    return ("greatest_startup_ns", *max(found, key=lambda item: item[0]))


BENCHES = {
    "inv_ref_dc": dc_bench,
    "inv_ref_tran": tran_bench,
    "cmos2cml_x1_tran": cmos2cml_tran_bench,
    "cmos2cml_x2_tran": cmos2cml_tran_bench,
    "cml2cmos_x1_tran": cml2cmos_tran_bench,
    "cml2cmos_x2_tran": cml2cmos_tran_bench,
    "cmlbuf_x1_tran": cmlbuf_tran_bench,
    "cmlbias_dc": cmlbias_dc_bench,
    "cmlbias_startup": cmlbias_startup_bench,
}


def measure(bench, folder):
    if bench not in BENCHES:
        raise ThruvoError(f"no measurement for bench {bench!r}; benches: {', '.join(BENCHES)}")
    return BENCHES[bench](folder)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (1, 2):
        print("usage: python3 -m thruvo.measure BENCH [FOLDER]  (FOLDER defaults to $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        folder = args[1] if len(args) == 2 else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ThruvoError("no FOLDER given and SIGNOFF_DIR is not set")
        figures = measure(args[0], folder)
    except ThruvoError as error:
        print(f"thruvo.measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
