# ----------------------------------------------------------------------------
# post.py   figures of the converter benches from their records
# ----------------------------------------------------------------------------
"""Reads the record a bench wrote in its run folder and prints its figures.

    python3 -m etagear.post BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Every figure is printed as 'name = value';
a record that cannot give a figure ends the script with a non-zero exit.
"""

import os
import sys
from pathlib import Path

import numpy as np

from etagear import measure

OUTPUT_CAPACITANCE = 5e-9       # 2 nF load and 3 nF on-chip decoupling
REFERENCE = 1.000


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_record(path):
    """Columns of an ngspice wrdata file with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no record {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise measure.MeasureError(f"{path.name} has no header naming time first")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise measure.MeasureError(f"{path.name} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise measure.MeasureError(f"{path.name} line {number} is not numeric") from None
    if len(rows) < 2:
        raise measure.MeasureError(f"{path.name} holds fewer than two rows")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def column(record, name):
    for key in (name, name.lower()):
        if key in record:
            return record[key]
    raise measure.MeasureError(f"record has no column {name}")


def ratio_code(record, time, start, stop, vdd):
    """Ratio pins as a code, from their averages over a window."""
    high = [measure.average(time, column(record, f"v(ratio{bit})"), start, stop) > vdd / 2 for bit in (1, 0)]
    return 2 * high[0] + high[1]


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def pulse_average(record, time, signal, start, stop, vdd, periods=1):
    """Average over whole pulse periods: from the first pulse after start to the last before stop."""
    edges = measure.crossings(time, column(record, "v(xdut.xdrv.fire)"), vdd / 2, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < periods + 1:
        raise measure.MeasureError(f"fewer than {periods} whole pulse periods between {start:g} and {stop:g} s")
    return measure.average(time, signal, edges[0], edges[-1])


# ----------------------------------------------------------------------------
# Converter bench
# ----------------------------------------------------------------------------
# The load program v(iprog) is the only record of the load sequence: 0.2 mA,
# 1 mA for the untrimmed error, 0.2 mA, then the step to 2 mA.

MID_LOAD = 0.6e-3               # between 0.2 and 1 mA
HIGH_LOAD = 1.1e-3              # between 0.2 and 2 mA
LOAD_SETTLE = 0.15e-6
LIGHT_PERIODS = 3
UNDERSHOOT_SPAN = 0.3e-6
FULL_SETTLE = 0.3e-6
RECORD_END_MARGIN = 0.02e-6
EFFICIENCY_SPAN = 1.0e-6
FLYING_NODES = ("n1t", "n1b", "n2t", "n2b", "n3t", "n3b")
BOTTOM_PLATES = ("n1b", "n2b", "n3b")    # drains of the thin-oxide ground switches


def edges_of(time, signal, level, rising, count, what):
    edges = measure.crossings(time, signal, level, rising=rising)
    if edges.size != count:
        raise measure.MeasureError(f"the load program crosses {what} {edges.size} times, not {count}")
    return [float(edge) for edge in edges]


def load_sequence(record, time):
    """Times of the load program's edges: 1 mA on, 1 mA off, step to 2 mA."""
    program = column(record, "v(iprog)")
    medium_on, _ = edges_of(time, program, MID_LOAD, True, 2, "0.6 mA upward")
    (medium_off,) = edges_of(time, program, MID_LOAD, False, 1, "0.6 mA downward")
    (step,) = edges_of(time, program, HIGH_LOAD, True, 1, "1.1 mA upward")
    if not medium_on < medium_off < step:
        raise measure.MeasureError("the load program's edges are out of order")
    return medium_on, medium_off, step


def flying_extremes(record):
    """Lowest flying-capacitor node and highest bottom plate of the whole record."""
    flying = {node: column(record, f"v(xdut.xpt.{node})") for node in FLYING_NODES}
    lowest = float(min(flying[node].min() for node in FLYING_NODES))
    highest_bottom = float(max(flying[node].max() for node in BOTTOM_PLATES))
    return lowest, highest_bottom


def converter(record):
    time = column(record, "time")
    vout = column(record, "v(vout)")
    vdd = measure.average(time, column(record, "v(vdd)"), time[0], time[-1])
    load = column(record, "i(vmload)")
    medium_on, medium_off, step = load_sequence(record, time)
    full_window = (step + FULL_SETTLE, time[-1] - RECORD_END_MARGIN)

    figures = {}
    medium = pulse_average(record, time, vout, medium_on + LOAD_SETTLE, medium_off, vdd)
    figures["untrimmed_error_mv"] = 1e3 * (medium - REFERENCE)
    light = pulse_average(record, time, vout, medium_off + LOAD_SETTLE, step, vdd, LIGHT_PERIODS)
    figures["vout_light_v"] = light
    figures["undershoot_mv"] = 1e3 * measure.undershoot(time, vout, step, light, UNDERSHOOT_SPAN)
    figures["vout_full_v"] = pulse_average(record, time, vout, *full_window, vdd)
    figures["ripple_mv"] = 1e3 * measure.ripple(time, vout, *full_window)

    start, stop = measure.pulse_window(time, column(record, "v(xdut.g1)"), vdd, full_window[0], EFFICIENCY_SPAN)
    supplies = [(column(record, "v(vin)"), column(record, "i(vmvin)")),
                (column(record, "v(vdd)"), column(record, "i(vmvdd)"))]
    figures["eff_pct"] = measure.efficiency(time, supplies, vout, load, OUTPUT_CAPACITANCE, start, stop)
    figures["eff_window_ns"] = 1e9 * (stop - start)
    figures["ratio_code"] = ratio_code(record, time, *full_window, vdd)
    figures["vfly_min_v"], figures["vbottom_max_v"] = flying_extremes(record)
    return figures


# ----------------------------------------------------------------------------
# Input walk
# ----------------------------------------------------------------------------
# The walk's dwells are found from its source v(vsrc). A dwell is judged from
# a settling time after its step: two agreeing rising samples can take 0.8 us,
# a falling step one sample per ratio.

RATIO_BANDS = ((2.195, 0), (2.74, 1), (3.285, 2), (float("inf"), 3))   # mid-hysteresis, 2/3 = 0 to 1/3 = 3
RISING_SETTLE = 1.0e-6
FALLING_SETTLE = 0.6e-6
STEP_SIZE = 0.1
REGULATION_BAND = 0.05


def ideal_ratio(vin):
    for upper, code in RATIO_BANDS:
        if vin < upper:
            return code
    raise measure.MeasureError(f"no ratio band holds vin {vin:g} V")


def input_steps(time, source):
    """Steps of the walk's source: (start, end, level before, level after)."""
    moving = np.abs(np.gradient(source, time)) > STEP_SIZE / 1e-6
    steps = []
    index = 0
    while index < moving.size:
        if not moving[index]:
            index += 1
            continue
        first = index
        while index < moving.size and moving[index]:
            index += 1
        before, after = source[max(first - 1, 0)], source[min(index, source.size - 1)]
        if abs(after - before) >= STEP_SIZE:
            steps.append((float(time[first]), float(time[min(index, source.size - 1)]), float(before), float(after)))
    if not steps:
        raise measure.MeasureError("the walk's source never steps")
    return steps


def vinstep(record):
    time = column(record, "time")
    vout = column(record, "v(vout)")
    source = column(record, "v(vsrc)")
    vdd = measure.average(time, column(record, "v(vdd)"), time[0], time[-1])
    steps = input_steps(time, source)
    figures = {}
    held = 0
    for index, (_, end, before, after) in enumerate(steps, start=1):
        stop = steps[index][0] if index < len(steps) else time[-1]
        start = end + (RISING_SETTLE if after > before else FALLING_SETTLE)
        level = measure.average(time, vout, start, stop)
        ratio = ratio_code(record, time, start, stop, vdd)
        figures[f"vin_dwell{index}_v"] = after
        figures[f"vout_dwell{index}_v"] = level
        figures[f"ratio_dwell{index}"] = ratio
        held += int(ratio == ideal_ratio(after) and abs(level - REFERENCE) <= REGULATION_BAND)
    figures["ratios_ok"] = held
    last_fall = [end for _, end, before, after in steps if after < before]
    if last_fall:
        figures["vout_min_after_fall_v"] = float(vout[time >= last_fall[-1]].min())
    figures["vfly_min_v"], figures["vbottom_max_v"] = flying_extremes(record)
    spike = column(record, "v(vin)") - source
    figures["vin_spike_mv"] = 1e3 * float(np.abs(spike).max())
    return figures


START_TOLERANCE = 0.02
FINAL_WINDOW = 1.5e-6
FINAL_BAND = (0.97, 1.03)

# gate-drive rails against the node each one drives from
RAIL_SPANS = (("v(xdut.vtri)", "v(vout)"), ("v(xdut.xpt.b1t)", "v(xdut.xpt.n1t)"),
              ("v(xdut.xpt.b2t)", "v(xdut.xpt.n2t)"), ("v(xdut.xpt.b1b)", "v(xdut.xpt.n1b)"))


def startup(record):
    """Final levels and settling from enable of vout and vdbl.

    The final value is the average of the last 1.5 us, about two and a half
    pulse periods at 0.2 mA. A run whose final Vout lies outside 0.97 to
    1.03 V has stalled short of regulation: it gives its final levels and no
    settling time, so it can't pass by settling early.
    """
    time = column(record, "time")
    vout = column(record, "v(vout)")
    vdbl = column(record, "v(xdut.vdbl)")
    vdd = measure.average(time, column(record, "v(vdd)"), time[0], time[-1])
    enable = measure.crossings(time, column(record, "v(en)"), vdd / 2, rising=True)
    if enable.size != 1:
        raise measure.MeasureError("enable does not rise exactly once")
    end = time[-1]
    final = measure.average(time, vout, end - FINAL_WINDOW, end)
    final_vdbl = measure.average(time, vdbl, end - FINAL_WINDOW, end)
    figures = {"final_v": final, "vdbl_final_v": final_vdbl}
    spans = [column(record, rail) - column(record, node) for rail, node in RAIL_SPANS]
    figures["rail_span_max_v"] = float(max(np.max(span) for span in spans))
    if not FINAL_BAND[0] <= final <= FINAL_BAND[1]:
        print(f"startup: final vout {final:.4f} V lies outside {FINAL_BAND[0]} to {FINAL_BAND[1]} V, "
              "no settling time", file=sys.stderr)
        return figures

    edges = measure.crossings(time, column(record, "v(xdut.xdrv.fire)"), vdd / 2, rising=True)
    edges = edges[edges >= end - FINAL_WINDOW]
    if edges.size < 2:
        raise measure.MeasureError("fewer than two pulses in the final window")
    pulse_period = float(np.mean(np.diff(edges)))
    figures["pulse_period_us"] = 1e6 * pulse_period
    settle_vout = measure.settling_time(time, vout, final, START_TOLERANCE, enable[0], pulse_period)
    settle_vdbl = measure.settling_time(time, vdbl, final_vdbl, START_TOLERANCE, enable[0], pulse_period)
    figures["settle_vout_us"] = 1e6 * settle_vout
    figures["settle_vdbl_us"] = 1e6 * settle_vdbl
    figures["settle_us"] = 1e6 * max(settle_vout, settle_vdbl)
    return figures


QUIET = (0.8e-6, 1.8e-6)
PULSE = (1.8e-6, 2.4e-6)


def quiescent(record):
    """Zero-load current: steady currents, output leakage and the charge of the forced pulses."""
    time = column(record, "time")
    vout = column(record, "v(vout)")
    vdd = measure.average(time, column(record, "v(vdd)"), time[0], time[-1])
    ivin, ivdd = column(record, "i(vmvin)"), column(record, "i(vmvdd)")
    edges = measure.crossings(time, column(record, "v(xdut.g1)"), vdd, rising=True)
    if np.any((edges > QUIET[0]) & (edges < QUIET[1])):
        raise measure.MeasureError("a pulse fired in the quiet window")
    steady_vin = measure.average(time, ivin, *QUIET)
    steady_vdd = measure.average(time, ivdd, *QUIET)
    leakage = -OUTPUT_CAPACITANCE * measure.slope(time, vout, *QUIET)
    span = PULSE[1] - PULSE[0]
    charge_in = (measure.integral(time, ivin, *PULSE) - steady_vin * span
                 + measure.integral(time, ivdd, *PULSE) - steady_vdd * span)
    v_start, v_stop = np.interp(PULSE, time, vout)
    charge_out = OUTPUT_CAPACITANCE * (v_stop - v_start) + leakage * span
    figures = {"ivin_steady_ua": 1e6 * steady_vin, "ivdd_steady_ua": 1e6 * steady_vdd,
               "leakage_ua": 1e6 * leakage, "pulse_charge_out_pc": 1e12 * charge_out,
               "pulse_charge_in_pc": 1e12 * charge_in}
    figures["iq_ua"] = 1e6 * measure.quiescent_current([steady_vin, steady_vdd], leakage, charge_out, charge_in)
    return figures


BENCHES = {"converter": ("converter.txt", converter),
           "quiescent": ("quiescent.txt", quiescent),
           "vinstep": ("vinstep.txt", vinstep),
           "startup": ("startup.txt", startup),
           "dcstart": ("dcstart.txt", startup)}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m etagear.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    name, function = BENCHES[argv[1]]
    try:
        figures = function(read_record(folder / name))
    except measure.MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
