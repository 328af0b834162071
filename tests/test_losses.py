# ----------------------------------------------------------------------------
# test_losses.py   supply split against known currents
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from etagear import losses, measure

TOP = """.subckt etagear vin vout vdd vss
xpt   vin vout vdbl vtri vss
+ g1 etagear_pt
xdbl  vout vdbl vtri vdd vss etagear_dbl
* comment with vdd in it
xdec  vout vss etagear_dec
.ends etagear
"""


def test_probes_sit_in_each_block_supply_pin_but_the_doubler_outputs():
    text, probes = losses.probe_top(TOP)
    assert probes == ["vp_pt_vin", "vp_pt_vdbl", "vp_pt_vtri", "vp_dbl_vdd"]
    assert "xpt vin_pt vout vdbl_pt vtri_pt vss g1 etagear_pt" in text
    assert "vp_pt_vin vin vin_pt 0" in text
    assert "xdbl vout vdbl vtri vdd_dbl vss etagear_dbl" in text
    assert "* comment with vdd in it" in text


def test_top_level_without_supply_pins_fails():
    with pytest.raises(measure.MeasureError):
        losses.probe_top(".subckt etagear a b\nxdec a b etagear_dec\n.ends\n")


def split_record(vin_current, vdd_current, pulse_period=50e-9):
    """1/2 at 2.4 V and 2 mA: phase-1 gate pulses every two fire pulses."""
    time = np.arange(0, 2.1e-6 + 1e-12, 0.5e-9)
    fire_phase = np.mod(time, pulse_period) < 5e-9
    gate_phase = np.mod(time, 2 * pulse_period) < 5e-9
    ones = np.ones_like(time)
    return {"time": time, "v(vout)": ones, "v(vin)": 2.4 * ones, "v(vdd)": 1.2 * ones,
            "v(xdut.vdbl)": 2.2 * ones, "v(xdut.vtri)": 3.4 * ones,
            "i(vmvin)": vin_current * ones, "i(vmvdd)": vdd_current * ones, "i(vmload)": 2e-3 * ones,
            "v(xdut.g1)": np.where(gate_phase, 2.2, 0.0), "v(xdut.xdrv.fire)": np.where(fire_phase, 1.2, 0.0),
            "v(ratio1)": 0 * ones, "v(ratio0)": 1.2 * ones,
            "i(v.xdut.vp_pt_vin)": vin_current * ones, "i(v.xdut.vp_dbl_vdd)": vdd_current * ones}


@pytest.mark.parametrize("vin_current, vdd_current", [(1.1e-3, 0.2e-3), (1.0e-3, 0.3e-3)])
def test_overhead_is_drawn_power_beyond_the_ideal_input(vin_current, vdd_current):
    figures = losses.split(split_record(vin_current, vdd_current), ["vp_pt_vin", "vp_dbl_vdd"])
    ideal = 0.5 * 2.4 * 2e-3
    overhead = 2.4 * vin_current + 1.2 * vdd_current - ideal
    assert figures["overhead_uw"] == pytest.approx(1e6 * overhead, rel=1e-6)
    assert figures["pulses_per_us"] == pytest.approx(20.0, rel=0.03)
    assert figures["pulse_energy_pj"] == pytest.approx(1e6 * overhead / 20.0, rel=0.03)
    assert figures["headroom_uw"] == pytest.approx(1e6 * (ideal - 2e-3), rel=1e-6)
    assert figures["dbl_vdd_uw"] == pytest.approx(1e6 * 1.2 * vdd_current, rel=1e-6)


def test_split_without_a_probe_column_fails():
    with pytest.raises(measure.MeasureError):
        losses.split(split_record(1.1e-3, 0.2e-3), ["vp_pt_vin", "vp_drv_vdd"])
