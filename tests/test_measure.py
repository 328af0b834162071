# ----------------------------------------------------------------------------
# test_measure.py   measurement code against signals with known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from etagear import measure, post


def sawtooth_record(period=40e-9, span=2e-6, step=0.1e-9):
    """Output that jumps by 20 mV at each pulse and droops linearly between them."""
    time = np.arange(0, span + step / 2, step)
    phase = np.mod(time, period) / period
    vout = 1.010 - 0.020 * phase
    return time, vout


# ----------------------------------------------------------------------------
# Integrals and crossings
# ----------------------------------------------------------------------------

def test_average_of_ramp_is_its_midpoint():
    time = np.linspace(0, 1e-6, 11)
    assert measure.average(time, 2 * time / 1e-6, 0, 1e-6) == pytest.approx(1.0)


def test_integral_interpolates_window_ends():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.integral(time, np.array([0.0, 2.0, 4.0]), 0.5, 1.5) == pytest.approx(2.0)


def test_crossings_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(measure.crossings(time, signal, 0.5, rising=True)) == pytest.approx([0.5, 2.5])
    assert list(measure.crossings(time, signal, 0.5, rising=False)) == pytest.approx([1.5, 3.5])


# ----------------------------------------------------------------------------
# Efficiency
# ----------------------------------------------------------------------------

def test_efficiency_of_known_power_ratio():
    time = np.linspace(0, 1e-6, 1001)
    vin, iin = np.full_like(time, 2.4), np.full_like(time, 1e-3)
    vout, iload = np.full_like(time, 1.0), np.full_like(time, 1.8e-3)
    value = measure.efficiency(time, [(vin, iin)], vout, iload, 5e-9, 0, 1e-6)
    assert value == pytest.approx(75.0)


def test_efficiency_counts_every_supply():
    time = np.linspace(0, 1e-6, 1001)
    ones = np.ones_like(time)
    supplies = [(2.4 * ones, 1e-3 * ones), (1.2 * ones, 0.5e-3 * ones)]
    value = measure.efficiency(time, supplies, ones, 1.8e-3 * ones, 5e-9, 0, 1e-6)
    assert value == pytest.approx(100 * 1.8 / 3.0)


def test_stored_energy_correction_has_the_right_size_and_sign():
    time = np.linspace(0, 1e-6, 1001)
    vout = 1.0 + 0.02 * time / 1e-6            # output charged by 20 mV in the window
    iin = np.full_like(time, 1e-3)
    iload = np.full_like(time, 1.5e-3)
    stored = 0.5 * 5e-9 * (1.02 ** 2 - 1.0 ** 2)
    expected = 100 * (measure.integral(time, vout * iload, 0, 1e-6) + stored) / (2.4e-3 * 1e-6)
    value = measure.efficiency(time, [(np.full_like(time, 2.4), iin)], vout, iload, 5e-9, 0, 1e-6)
    assert value == pytest.approx(expected, rel=1e-9)
    without = measure.efficiency(time, [(np.full_like(time, 2.4), iin)], vout, iload, 0.0, 0, 1e-6)
    assert value - without == pytest.approx(100 * stored / 2.4e-9, rel=1e-6)
    assert value > without


def test_pulse_window_ends_on_rising_edges_of_one_phase():
    time = np.arange(0, 2e-6, 0.1e-9)
    gate = ((np.mod(time, 70e-9) > 10e-9) & (np.mod(time, 70e-9) < 18e-9)).astype(float) * 2
    start, stop = measure.pulse_window(time, gate, 1.0, 0.3e-6, 1.0e-6)
    assert start == pytest.approx(360e-9, abs=0.2e-9)
    assert stop - start == pytest.approx(980e-9, abs=0.2e-9)
    assert math.isclose(np.mod(start - 10e-9, 70e-9), 0, abs_tol=0.2e-9)


def test_aligned_window_removes_sawtooth_error():
    time, vout = sawtooth_record()
    iload = np.full_like(time, 2e-3)
    iin = np.full_like(time, 1e-3)
    vin = np.full_like(time, 2.4)
    aligned = measure.efficiency(time, [(vin, iin)], vout, iload, 5e-9, 0.4e-6, 1.4e-6)
    shifted = measure.efficiency(time, [(vin, iin)], vout, iload, 5e-9, 0.4e-6, 1.42e-6)
    assert aligned != pytest.approx(shifted, abs=1e-3)


# ----------------------------------------------------------------------------
# Ripple and load step
# ----------------------------------------------------------------------------

def test_ripple_is_peak_to_peak():
    time, vout = sawtooth_record()
    assert measure.ripple(time, vout, 0.2e-6, 1.8e-6) == pytest.approx(0.020, abs=1e-4)


@pytest.mark.parametrize("dip_at", [2.05e-6, 2.35e-6])
def test_undershoot_finds_the_lowest_point_wherever_it_lies(dip_at):
    time = np.linspace(0, 3e-6, 30001)
    vout = np.full_like(time, 1.000)
    vout[np.abs(time - dip_at) < 5e-9] = 0.960
    vout[np.abs(time - (4.45e-6 - dip_at)) < 5e-9] = 0.980
    assert measure.undershoot(time, vout, 2.0e-6, 1.000, 0.5e-6) == pytest.approx(0.040)


def test_undershoot_is_below_the_prestep_average():
    time = np.linspace(0, 3e-6, 3001)
    vout = np.where(time <= 2e-6 + 1e-12, 1.010, 0.990)
    level = measure.average(time, vout, 1.6e-6, 2.0e-6)
    assert measure.undershoot(time, vout, 2.0e-6, level, 0.5e-6) == pytest.approx(0.020, abs=1e-4)
    assert measure.undershoot(time, vout, 2.0e-6, 0.990, 0.5e-6) == pytest.approx(0.0)


def test_undershoot_needs_a_finite_level_and_a_window_inside_the_record():
    time = np.linspace(0, 3e-6, 3001)
    vout = np.ones_like(time)
    with pytest.raises(measure.MeasureError):
        measure.undershoot(time, vout, 2.0e-6, float("nan"), 0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.undershoot(time, vout, 2.8e-6, 1.0, 0.5e-6)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def test_settling_time_of_exponential():
    tau = 0.4e-6
    time = np.linspace(0, 5e-6, 50001)
    vout = 1.0 - np.exp(-time / tau)
    value = measure.settling_time(time, vout, 1.0, 0.02, 0.0, 1e-9)
    assert value == pytest.approx(tau * math.log(50), rel=2e-3)


def test_settling_time_counts_from_enable():
    tau = 0.4e-6
    time = np.linspace(0, 5e-6, 50001)
    vout = np.where(time < 1e-6, 0.0, 1.0 - np.exp(-(time - 1e-6) / tau))
    value = measure.settling_time(time, vout, 1.0, 0.02, 1e-6, 1e-9)
    assert value == pytest.approx(tau * math.log(50), rel=2e-3)


def test_settling_fails_when_never_inside():
    time = np.linspace(0, 5e-6, 501)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, np.full_like(time, 0.9), 1.0, 0.02, 0.0, 0.1e-6)


# ----------------------------------------------------------------------------
# Quiescent current
# ----------------------------------------------------------------------------

def test_quiescent_pulse_term():
    # 2 uA of leakage refilled by 100 pC pulses drawing 50 pC each from the supplies
    value = measure.quiescent_current([10e-6, 5e-6], 2e-6, 100e-12, 50e-12)
    assert value == pytest.approx(16e-6)


def test_quiescent_terms_are_not_interchangeable():
    assert measure.quiescent_current([10e-6], 2e-6, 100e-12, 50e-12) != pytest.approx(
        measure.quiescent_current([10e-6], 2e-6, 50e-12, 100e-12))


@pytest.mark.parametrize("terms", [([10e-6], 2e-6, 0.0, 50e-12), ([10e-6], float("nan"), 1e-12, 1e-12),
                                   ([10e-6], -1e-6, 1e-12, 1e-12)])
def test_quiescent_rejects_bad_terms(terms):
    with pytest.raises(measure.MeasureError):
        measure.quiescent_current(*terms)


# ----------------------------------------------------------------------------
# Garbled and missing input
# ----------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.read_record(tmp_path / "converter.txt")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "converter.txt"
    path.write_text("time v(vout)\n0 1.0\n1e-9 nan?\n")
    with pytest.raises(measure.MeasureError):
        post.read_record(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "converter.txt"
    path.write_text("time v(vout) v(vin)\n0 1.0 2.4\n1e-9 1.0\n")
    with pytest.raises(measure.MeasureError):
        post.read_record(path)


def test_window_outside_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.average(time, time, 0.5e-6, 2e-6)


def test_non_finite_signal_fails():
    time = np.linspace(0, 1e-6, 11)
    signal = np.ones_like(time)
    signal[3] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.ripple(time, signal, 0, 1e-6)


def test_post_exits_non_zero_on_missing_record(tmp_path, capsys):
    assert post.main(["post", "converter", str(tmp_path)]) == 1


def test_slope_of_ramp():
    time = np.linspace(0, 1e-6, 101)
    assert measure.slope(time, 1.0 - 0.4e3 * time, 0, 1e-6) == pytest.approx(-0.4e3)


def write_record(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")


def test_quiescent_bench_figure_from_synthetic_record(tmp_path):
    # 10 uA from vin, 6 uA from vdd, 1 uA of output leakage; one pulse at 2.0 us
    # moves 50 pC to the output and draws 25 pC from vin and 5 pC from vdd.
    time = np.arange(0, 2.4e-6 + 1e-12, 1e-9)
    vout = 1.004 - 1e-6 / 5e-9 * time
    pulse = (time >= 2.0e-6) & (time < 2.01e-6)
    vout = vout + np.where(time >= 2.01e-6, 50e-12 / 5e-9, np.where(pulse, (time - 2.0e-6) / 10e-9 * 50e-12 / 5e-9, 0))
    ivin = 10e-6 + np.where(pulse, 25e-12 / 10e-9, 0)
    ivdd = 6e-6 + np.where(pulse, 5e-12 / 10e-9, 0)
    gate = np.where(pulse, 2.0, 0.0)
    write_record(tmp_path / "quiescent.txt", {"time": time, "v(vout)": vout, "v(vin)": np.full_like(time, 2.4),
                                              "v(vdd)": np.full_like(time, 1.2), "i(vmvin)": ivin,
                                              "i(vmvdd)": ivdd, "v(xdut.g1)": gate})
    figures = post.quiescent(post.read_record(tmp_path / "quiescent.txt"))
    assert figures["leakage_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["pulse_charge_in_pc"] == pytest.approx(30.0, rel=2e-2)
    assert figures["iq_ua"] == pytest.approx(16.0 + 1.0 * 30 / 50, rel=2e-3)


# ----------------------------------------------------------------------------
# Ratio walk
# ----------------------------------------------------------------------------

WALK = ((0.0, 3.0), (1.2e-6, 2.4), (2.4e-6, 3.0), (3.75e-6, 3.4), (5.1e-6, 2.0))
WALK_END = 6.0e-6


def walk_source(time):
    """The walk's source with 50 ns ramps between its levels."""
    source = np.full_like(time, WALK[0][1])
    for (_, before), (step, after) in zip(WALK, WALK[1:]):
        ramp = np.clip((time - (step - 50e-9)) / 50e-9, 0, 1)
        source = np.where(time >= step - 50e-9, before + (after - before) * ramp, source)
    return source


def walk_record(path, low_node, spike_sign, codes=None):
    """Dwells at their ratios, one flying node dipping to -0.12 V and a 60 mV input spike."""
    time = np.arange(0, WALK_END + 1e-12, 2e-9)
    if codes is None:
        codes = np.select([time < 1.5e-6, time < 2.8e-6, time < 4.3e-6, time < 5.3e-6], [2, 1, 2, 3], 0)
    vdd = np.full_like(time, 1.2)
    vsrc = walk_source(time)
    vin = vsrc + np.where(np.abs(time - 2.0e-6) < 1e-9, spike_sign * 0.060, 0.0)
    columns = {"time": time, "v(vout)": np.full_like(time, 1.0), "v(vin)": vin, "v(vsrc)": vsrc,
               "v(vdd)": vdd, "i(vmload)": np.full_like(time, 2e-3),
               "v(ratio1)": 1.2 * (codes >> 1), "v(ratio0)": 1.2 * (codes & 1)}
    for node in post.FLYING_NODES:
        dip = -0.12 if node == low_node else -0.05
        columns[f"v(xdut.xpt.{node})"] = 0.5 + np.where(np.abs(time - 3.0e-6) < 1e-9, dip - 0.5, 0.0)
    write_record(path, columns)
    return post.vinstep(post.read_record(path))


@pytest.mark.parametrize("low_node, spike_sign", [("n1b", 1.0), ("n3b", -1.0)])
def test_walk_finds_lowest_flying_node_and_spike(tmp_path, low_node, spike_sign):
    figures = walk_record(tmp_path / "vinstep.txt", low_node, spike_sign)
    assert figures["ratios_ok"] == 4
    assert [figures[f"vin_dwell{index}_v"] for index in range(1, 5)] == pytest.approx([2.4, 3.0, 3.4, 2.0])
    assert [figures[f"ratio_dwell{index}"] for index in range(1, 5)] == [1, 2, 3, 0]
    assert figures["vfly_min_v"] == pytest.approx(-0.12, abs=1e-9)
    assert figures["vin_spike_mv"] == pytest.approx(60.0, rel=1e-6)
    assert figures["vbottom_max_v"] == pytest.approx(0.5, abs=1e-9)


def test_walk_counts_a_dwell_in_the_wrong_ratio(tmp_path):
    time = np.arange(0, WALK_END + 1e-12, 2e-9)
    # 2/3 chosen after the fall to 2.4 V, the case of a jump past the band
    codes = np.select([time < 1.5e-6, time < 2.8e-6, time < 4.3e-6, time < 5.3e-6], [2, 0, 2, 3], 0)
    figures = walk_record(tmp_path / "vinstep.txt", "n1b", 1.0, codes)
    assert figures["ratios_ok"] == 3
    assert figures["ratio_dwell1"] == 0


@pytest.mark.parametrize("vin, code", [(2.0, 0), (2.4, 1), (2.8, 2), (3.0, 2), (3.4, 3), (3.6, 3)])
def test_ideal_ratio_of_each_tested_input(vin, code):
    assert post.ideal_ratio(vin) == code


def test_walk_steps_in_both_directions():
    time = np.arange(0, WALK_END + 1e-12, 2e-9)
    steps = post.input_steps(time, walk_source(time))
    levels = [level for _, _, before, after in steps for level in (before, after)]
    assert levels == pytest.approx([3.0, 2.4, 2.4, 3.0, 3.0, 3.4, 3.4, 2.0])
    assert [end for _, end, _, _ in steps] == pytest.approx([1.2e-6, 2.4e-6, 3.75e-6, 5.1e-6], abs=5e-9)


def test_walk_with_a_flat_source_fails():
    time = np.arange(0, 1e-6, 2e-9)
    with pytest.raises(measure.MeasureError):
        post.input_steps(time, np.full_like(time, 2.4))


def test_walk_without_flying_nodes_fails(tmp_path):
    time = np.arange(0, WALK_END + 1e-12, 2e-9)
    columns = {"time": time, "v(vout)": np.full_like(time, 1.0), "v(vin)": walk_source(time),
               "v(vsrc)": walk_source(time), "v(vdd)": np.full_like(time, 1.2),
               "i(vmload)": np.full_like(time, 2e-3), "v(ratio1)": np.zeros_like(time),
               "v(ratio0)": np.zeros_like(time)}
    write_record(tmp_path / "vinstep.txt", columns)
    with pytest.raises(measure.MeasureError):
        post.vinstep(post.read_record(tmp_path / "vinstep.txt"))


# ----------------------------------------------------------------------------
# Pulse-period average
# ----------------------------------------------------------------------------

def test_pulse_average_spans_whole_periods():
    # a 20 mV sawtooth with one pulse every 300 ns: the average over whole
    # periods is its midpoint, wherever the window starts
    time = np.arange(0, 2e-6 + 1e-12, 1e-9)
    phase = np.mod(time - 0.05e-6, 0.3e-6) / 0.3e-6
    vout = 1.010 - 0.020 * phase
    fire = np.where(phase < 0.01, 1.2, 0.0)
    record = {"time": time, "v(xdut.xdrv.fire)": fire}
    for start in (0.1e-6, 0.33e-6):
        assert post.pulse_average(record, time, vout, start, start + 1.2e-6, 1.2) == pytest.approx(1.000, abs=2e-4)


def test_pulse_average_counts_whole_periods():
    # pulses 300 ns apart: 1.1 us holds three whole periods, not four
    time = np.arange(0, 2e-6 + 1e-12, 1e-9)
    fire = np.where(np.mod(time - 0.05e-6, 0.3e-6) < 2e-9, 1.2, 0.0)
    record = {"time": time, "v(xdut.xdrv.fire)": fire}
    vout = np.ones_like(time)
    assert post.pulse_average(record, time, vout, 0.2e-6, 1.3e-6, 1.2, 3) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        post.pulse_average(record, time, vout, 0.2e-6, 1.3e-6, 1.2, 4)


def test_pulse_average_needs_two_pulses():
    time = np.arange(0, 2e-6 + 1e-12, 1e-9)
    fire = np.where(np.abs(time - 1.0e-6) < 2e-9, 1.2, 0.0)
    record = {"time": time, "v(xdut.xdrv.fire)": fire}
    with pytest.raises(measure.MeasureError):
        post.pulse_average(record, time, np.ones_like(time), 0.5e-6, 1.5e-6, 1.2)


# ----------------------------------------------------------------------------
# Load program of the converter bench
# ----------------------------------------------------------------------------

def load_program(time, edges=((0.6e-6, 1e-3), (1.2e-6, 0.2e-3), (4.55e-6, 2e-3))):
    program = np.full_like(time, 0.2e-3)
    for edge, level in edges:
        program = np.where(time >= edge, level, program)
    return program


def test_load_sequence_finds_the_three_edges():
    time = np.arange(0, 5.95e-6, 1e-9)
    record = {"v(iprog)": load_program(time)}
    assert post.load_sequence(record, time) == pytest.approx((0.6e-6, 1.2e-6, 4.55e-6), abs=2e-9)


def test_load_sequence_rejects_a_second_step():
    time = np.arange(0, 5.95e-6, 1e-9)
    edges = ((0.6e-6, 1e-3), (1.2e-6, 0.2e-3), (2.0e-6, 1e-3), (2.5e-6, 0.2e-3), (4.55e-6, 2e-3))
    with pytest.raises(measure.MeasureError):
        post.load_sequence({"v(iprog)": load_program(time, edges)}, time)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def startup_record(path, vout_final, high_rail="b2t"):
    # en rises at 20 ns; Vout and vdbl settle with a 0.4 us time constant,
    # with a pulse every 0.5 us that lifts Vout by 10 mV and decays.
    time = np.arange(0, 4.5e-6 + 1e-12, 1e-9)
    start = np.clip(time - 20e-9, 0, None)
    settle = 1 - np.exp(-start / 0.4e-6)
    phase = np.mod(time, 0.5e-6)
    sawtooth = 0.01 * (0.5 - phase / 0.5e-6)
    vout = vout_final * settle + sawtooth * settle
    vdbl = 1.2 + (vout_final + 0.9 - 1.2) * settle
    fire = np.where(phase < 10e-9, 1.2, 0.0)
    enable = np.where(time >= 20e-9, 1.2, 0.0)
    # one rail spans 3.1 V above its node for 10 ns, the others 2.2 V
    span = np.where((time > 1e-6) & (time < 1.01e-6), 3.1, 2.2)
    nodes = {name: 0.5 * vout for name in ("n1t", "n2t", "n1b")}
    spans = {rail: (span if rail == high_rail else 2.2) for rail in ("b1t", "b2t", "b1b", "vtri")}
    rails = {"b1t": nodes["n1t"] + spans["b1t"], "b2t": nodes["n2t"] + spans["b2t"], "b1b": nodes["n1b"] + spans["b1b"]}
    columns = {"time": time, "v(vout)": vout, "v(xdut.vdbl)": vdbl, "v(vdd)": np.full_like(time, 1.2),
               "v(en)": enable, "v(xdut.xdrv.fire)": fire, "v(xdut.vtri)": vout + spans["vtri"]}
    columns.update({f"v(xdut.xpt.{name})": value for name, value in {**nodes, **rails}.items()})
    write_record(path, columns)
    return post.read_record(path)


def test_startup_settles_from_enable(tmp_path):
    figures = post.startup(startup_record(tmp_path / "startup.txt", 1.0))
    assert figures["final_v"] == pytest.approx(1.0, abs=2e-3)
    assert figures["pulse_period_us"] == pytest.approx(0.5, rel=1e-3)
    # within 2 % of 1.0 V on a one-period average: 0.4 us * ln(50), about 1.6 us
    assert 1.3 < figures["settle_us"] < 2.0
    assert figures["rail_span_max_v"] == pytest.approx(3.1, abs=1e-6)


@pytest.mark.parametrize("high_rail", ["vtri", "b1b"])
def test_startup_rail_span_takes_the_highest_rail(tmp_path, high_rail):
    figures = post.startup(startup_record(tmp_path / "startup.txt", 1.0, high_rail))
    assert figures["rail_span_max_v"] == pytest.approx(3.1, abs=1e-6)


def test_startup_stalled_gives_final_level_and_no_settling(tmp_path, capsys):
    figures = post.startup(startup_record(tmp_path / "startup.txt", 0.52))
    assert figures["final_v"] == pytest.approx(0.52, abs=2e-3)
    assert "settle_us" not in figures
    assert "no settling time" in capsys.readouterr().err


def test_startup_without_enable_fails(tmp_path):
    record = startup_record(tmp_path / "startup.txt", 1.0)
    record["v(en)"] = np.zeros_like(record["time"])
    with pytest.raises(measure.MeasureError):
        post.startup(record)
