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


# load sequence of the converter bench
UNTRIMMED_WINDOW = (0.75e-6, 1.0e-6)
LIGHT_WINDOW = (1.15e-6, 4.35e-6)
LIGHT_PERIODS = 3
STEP_TIME = 4.35e-6
UNDERSHOOT_SPAN = 0.3e-6
FULL_WINDOW = (4.65e-6, 5.73e-6)
EFFICIENCY_SPAN = 1.0e-6


def converter(record):
    time = column(record, "time")
    vout = column(record, "v(vout)")
    vdd = measure.average(time, column(record, "v(vdd)"), time[0], time[-1])
    load = column(record, "i(vmload)")
    figures = {}
    figures["untrimmed_error_mv"] = 1e3 * (pulse_average(record, time, vout, *UNTRIMMED_WINDOW, vdd) - REFERENCE)
    light = pulse_average(record, time, vout, *LIGHT_WINDOW, vdd, LIGHT_PERIODS)
    figures["vout_light_v"] = light
    after = (time >= STEP_TIME) & (time <= STEP_TIME + UNDERSHOOT_SPAN)
    figures["undershoot_mv"] = 1e3 * (light - float(vout[after].min()))
    figures["vout_full_v"] = pulse_average(record, time, vout, *FULL_WINDOW, vdd)
    figures["ripple_mv"] = 1e3 * measure.ripple(time, vout, *FULL_WINDOW)
    start, stop = measure.pulse_window(time, column(record, "v(xdut.g1)"), vdd, FULL_WINDOW[0], EFFICIENCY_SPAN)
    supplies = [(column(record, "v(vin)"), column(record, "i(vmvin)")),
                (column(record, "v(vdd)"), column(record, "i(vmvdd)"))]
    figures["eff_pct"] = measure.efficiency(time, supplies, vout, load, OUTPUT_CAPACITANCE, start, stop)
    figures["eff_window_ns"] = 1e9 * (stop - start)
    figures["ratio_code"] = ratio_code(record, time, *FULL_WINDOW, vdd)
    return figures


# dwell windows of the input walk and the ratio each must hold (2/3 = 0, 1/2, 2/5, 1/3 = 3)
DWELLS = ((1.0e-6, 1.3e-6, 1), (2.4e-6, 2.7e-6, 2), (3.75e-6, 4.05e-6, 3), (4.7e-6, 5.0e-6, 0))
FALL_TIME = 4.05e-6
REGULATION_BAND = 0.05
FLYING_NODES = ("n1t", "n1b", "n2t", "n2b", "n3t", "n3b")
BOTTOM_PLATES = ("n1b", "n2b", "n3b")    # drains of the thin-oxide ground switches


def vinstep(record):
    time = column(record, "time")
    vout = column(record, "v(vout)")
    vdd = measure.average(time, column(record, "v(vdd)"), time[0], time[-1])
    figures = {}
    held = 0
    for index, (start, stop, code) in enumerate(DWELLS, start=1):
        level = measure.average(time, vout, start, stop)
        ratio = ratio_code(record, time, start, stop, vdd)
        figures[f"vout_dwell{index}_v"] = level
        figures[f"ratio_dwell{index}"] = ratio
        held += int(ratio == code and abs(level - REFERENCE) <= REGULATION_BAND)
    figures["ratios_ok"] = held
    after = time >= FALL_TIME
    figures["vout_min_after_fall_v"] = float(vout[after].min())
    flying = {node: column(record, f"v(xdut.xpt.{node})") for node in FLYING_NODES}
    figures["vfly_min_v"] = float(min(flying[node].min() for node in FLYING_NODES))
    figures["vbottom_max_v"] = float(max(flying[node].max() for node in BOTTOM_PLATES))
    spike = column(record, "v(vin)") - column(record, "v(vsrc)")
    figures["vin_spike_mv"] = 1e3 * float(np.abs(spike).max())
    return figures


START_TOLERANCE = 0.02
FINAL_WINDOW = 1.5e-6
FINAL_BAND = (0.97, 1.03)


def startup(record):
    """Settling from enable of vout and vdbl.

    The final value is the average of the last 1.5 us, about two and a half
    pulse periods at 0.2 mA, and must itself lie within 0.97 to 1.03 V, so a
    start-up that stalls short of regulation can't pass by settling early.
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
    edges = measure.crossings(time, column(record, "v(xdut.xdrv.fire)"), vdd / 2, rising=True)
    edges = edges[edges >= end - FINAL_WINDOW]
    if edges.size < 2:
        raise measure.MeasureError("fewer than two pulses in the final window")
    pulse_period = float(np.mean(np.diff(edges)))
    figures = {"final_v": final, "vdbl_final_v": final_vdbl, "pulse_period_us": 1e6 * pulse_period}
    settle_vout = measure.settling_time(time, vout, final, START_TOLERANCE, enable[0], pulse_period)
    settle_vdbl = measure.settling_time(time, vdbl, final_vdbl, START_TOLERANCE, enable[0], pulse_period)
    figures["settle_vout_us"] = 1e6 * settle_vout
    figures["settle_vdbl_us"] = 1e6 * settle_vdbl
    if not FINAL_BAND[0] <= final <= FINAL_BAND[1]:
        raise measure.MeasureError(f"final vout {final:.4f} V lies outside {FINAL_BAND[0]} to {FINAL_BAND[1]} V")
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
           "startup": ("startup.txt", startup)}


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
