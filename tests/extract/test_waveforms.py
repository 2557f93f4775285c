"""Switch check, settle check and V-t tables"""

import numpy as np
import pytest

from odpad_ivwatch.extract import transient, waveforms
from odpad_ivwatch.extract.waveforms import Waveform, WaveformError

LEVELS = {"low": (0.0, 0.0), "high": (0.0, 1.8)}


def test_switch_check_just_past_the_limit():
    print("OUT low and high into 1 kohm to Vcc/2 must differ by more than half of Vcc (1.65 V at 3.3 V)")
    assert transient.check_switched(0.8, 2.4501, 3.3, LEVELS, "tt") == pytest.approx(1.6501)
    for high in (2.4499, 0.8, float("nan")):
        with pytest.raises(transient.TransientError, match="the pad did not switch") as caught:
            transient.check_switched(0.8, high, 3.3, LEVELS, "tt")
    print("the message names the levels it used: " + str(caught.value))
    assert "OUT 1.8 V" in str(caught.value) and "1000 ohm to 1.65 V" in str(caught.value)

    print("levels in the wrong order fail too, so an inverted data pin is caught")
    with pytest.raises(transient.TransientError, match="did not switch"):
        transient.check_switched(3.0, 0.3, 3.3, LEVELS, "tt")


def test_settle_check_just_past_the_limit():
    print("a 1 V swing whose last tenth strays 1.99 mV from its end has settled, 2.01 mV has not")
    time = np.linspace(0, 100e-9, 1001)
    for stray, settled in ((0.00199, True), (0.00201, False)):
        voltage = np.where(time < 90e-9, 0.5, 1.0 - stray)
        voltage[-1] = 1.0 - stray
        share = transient.settle_share(time, voltage, 0.0, 1.0)
        assert share == pytest.approx(stray)
        assert (share <= transient.SETTLE_SHARE) is settled

    print("only the last tenth counts: a stray at 89 ns is outside it")
    voltage = np.ones(len(time))
    voltage[time == 89e-9] = 0.5
    assert transient.settle_share(time, voltage, 0.0, 1.0) == 0.0

    print("a waveform without a swing never settles, and garbled input fails")
    assert transient.settle_share(time, voltage, 1.0, 1.0) == float("inf")
    with pytest.raises(transient.TransientError, match="finite"):
        transient.settle_share(time, np.full(len(time), np.nan), 0.0, 1.0)
    with pytest.raises(transient.TransientError, match="at least 2"):
        transient.settle_share(time[:1], voltage[:1], 0.0, 1.0)


def test_time_zero_is_the_fifty_percent_point():
    print("the part from OUT's 50 % point on, with time counted from it")
    zero = transient.TIME_ZERO_S
    assert zero == pytest.approx(1e-9)
    time = np.array([0.0, 0.5e-9, 0.9e-9, 1.2e-9, 3e-9])
    voltage = np.array([0.0, 0.0, 0.1, 0.4, 1.0])
    part_time, part_voltage = transient.waveform_part(time, voltage)
    assert part_time[0] == 0.0
    assert part_time[1] == pytest.approx(0.2e-9)
    assert part_voltage[0] == pytest.approx(0.2)
    with pytest.raises(transient.TransientError, match="time zero"):
        transient.waveform_part(time[:3], voltage[:3])


def waveform(name, time, voltage, v_start, v_end, settle=0.0):
    return Waveform(name, name.split("_")[0], name.split("_")[1], 50.0, 0.0, np.asarray(time, dtype=float),
                    np.asarray(voltage, dtype=float), v_start, v_end, settle)


def smooth(scale, tau_ns, end_ns, points):
    """An exponential edge whose points all differ, ending at a window of end_ns."""
    time = np.concatenate([[0.0], np.sort(np.random.default_rng(7).uniform(0, end_ns, points - 2)), [end_ns]]) * 1e-9
    return time, scale * (1 - np.exp(-time / (tau_ns * 1e-9)))


def test_vt_rows_reproduce_every_point_off_the_grid():
    print("three columns with different windows, swings and time constants on one time axis")
    columns = {"typ": smooth(1.5, 3.0, 60.0, 4001), "min": smooth(1.1, 5.0, 90.0, 3001),
               "max": smooth(3.6, 2.0, 40.0, 2501)}
    waves = [waveform("rising_gnd", time, voltage, 0.0, voltage[-1]) for time, voltage in columns.values()]
    axis, worst = waveforms.choose_rows(waves)
    print(f"  {len(axis)} rows, worst point {100 * worst:.3f} % of its swing")
    assert axis[0] == 0 and np.all(np.diff(axis) > 0) and len(axis) <= waveforms.MAX_ROWS
    assert worst <= waveforms.ROW_SHARE
    assert np.all(axis % waveforms.TIME_RESOLUTION_FS == 0)

    print("every column meets its points between rows, in the last interval and past its own window")
    for wave in waves:
        values = waveforms.column_at(wave, axis * 1e-15)
        off_grid = (wave.time_s[1:] + wave.time_s[:-1]) / 2
        exact = np.interp(off_grid, wave.time_s, wave.voltage_v)
        table = np.interp(off_grid * 1e15, axis, values)
        assert np.max(np.abs(table - exact)) <= 1.01 * waveforms.ROW_SHARE * wave.swing
        last = (axis[-2] + axis[-1]) / 2
        assert np.interp(last, axis, values) == pytest.approx(
            float(np.interp(last * 1e-15, wave.time_s, wave.voltage_v)), abs=waveforms.ROW_SHARE * wave.swing)
    print("the shortest column (max, 40 ns) holds its last value to the end of the axis")
    assert waveforms.column_at(waves[2], [axis[-1] * 1e-15])[0] == pytest.approx(waves[2].voltage_v[-1])


def test_vt_rows_refuse_bad_waveforms():
    print("a non-increasing time axis, a waveform without a swing and too few rows all fail")
    time = np.array([0.0, 1e-9, 1e-9, 2e-9])
    with pytest.raises(WaveformError, match="increase"):
        waveforms.choose_rows([waveform("rising_gnd", time, [0, 0.5, 0.6, 1.0], 0.0, 1.0)])
    with pytest.raises(WaveformError, match="swing"):
        waveforms.choose_rows([waveform("rising_gnd", [0.0, 1e-9], [1.0, 1.0], 1.0, 1.0)])
    time, voltage = smooth(1.0, 3.0, 60.0, 2001)
    with pytest.raises(WaveformError, match="10 rows"):
        waveforms.choose_rows([waveform("rising_gnd", time, voltage, 0.0, 1.0)], max_rows=10)


def test_unsettled_columns_are_left_out():
    print("an unsettled min column is NA with its figure; an unsettled typ column leaves the waveform out")
    time, voltage = smooth(1.0, 3.0, 60.0, 501)
    settled = waveform("falling_vcc", time, voltage, 0.0, voltage[-1])
    late = waveform("falling_vcc", time, voltage, 0.0, voltage[-1], settle=0.0021)
    table, left_out = waveforms.vt_table("falling_vcc", {"typ": settled, "min": late, "max": settled},
                                         {"typ": 3.3, "min": 3.0, "max": 5.5})
    assert table.columns["min"] is None and table.columns["typ"] is not None
    assert "0.21 %" in left_out["min"]
    assert table.v_fixture == {"typ": 3.3, "min": 3.0, "max": 5.5}
    table, left_out = waveforms.vt_table("falling_vcc", {"typ": late, "min": settled, "max": settled},
                                         {"typ": 3.3, "min": 3.0, "max": 5.5})
    assert table is None and set(left_out) == {"typ", "min", "max"}


def test_timestep_share_by_hand():
    print("a fine run 3 mV above a coarse one on a 1.5 V swing moves it by 0.2 %, at the coarse run's points")
    from odpad_ivwatch.verify import timestep

    coarse = np.linspace(0, 10e-9, 51)
    fine = np.linspace(0, 10e-9, 101)
    share, at = timestep.moved_share(coarse, 1.5 * coarse / 10e-9, fine, 1.5 * fine / 10e-9 + 0.003 * (fine > 6e-9),
                                     1.5)
    assert share == pytest.approx(0.002) and at > 6e-9
    print("the larger difference is taken whichever run holds it first")
    bump = np.where(np.abs(fine - 2e-9) < 1e-12, 0.0015, 0.0) + np.where(fine > 8e-9, -0.0009, 0.0)
    share, at = timestep.moved_share(coarse, np.zeros(51), fine, bump, 1.5)
    assert share == pytest.approx(0.001) and at == pytest.approx(2e-9)
    with pytest.raises(timestep.TimestepError, match="not increasing"):
        timestep.moved_share(coarse[::-1], coarse, fine, fine, 1.5)
    with pytest.raises(timestep.TimestepError, match="same window"):
        timestep.moved_share(coarse, coarse, fine[:50], fine[:50], 1.5)
    with pytest.raises(timestep.TimestepError, match="swing"):
        timestep.moved_share(coarse, coarse, fine, fine, 0.0)


def test_tail_nodes_are_ranked_and_grouped():
    print("the net that still moves most in the tail comes first, nodes of one net are grouped under the "
          "shortest name, and nodes that follow the pad or lie outside the cell are left out")
    pad = [1.0, 1.2, 1.4, 1.5]
    nodes = {
        "pad": pad,
        "pad_fixture": [0.0, 0.0, 0.0, 0.0],
        "xdut.xio.pad_esd": [1.0, 1.2, 1.4, 1.5005],
        "xdut.xdrv.xpre.gate_int": [0.6, 0.4, 0.1, 0.0],
        "xdut.xdrv.gate": [0.6, 0.4, 0.1, 0.0004],
        "xdut.xdrv.xbias.bias": [1.5, 1.4, 1.2, 1.1],
        "xdut.quiet": [3.3, 3.3, 3.3, 3.3],
    }
    for order in (sorted(nodes), sorted(nodes, reverse=True)):
        nets, pad_values = waveforms.tail_nodes(order, [nodes[node] for node in order])
        assert [net["node"] for net in nets] == ["xdut.xdrv.gate", "xdut.xdrv.xbias.bias", "xdut.quiet"]
        assert nets[0]["members"] == 2 and nets[0]["change_v"] == pytest.approx(0.4, abs=1e-3)
        assert pad_values == pad
    with pytest.raises(waveforms.WaveformError, match="no pad node"):
        waveforms.tail_nodes(["xdut.a"], [[0.0, 1.0]])
    with pytest.raises(waveforms.WaveformError, match="one row a node"):
        waveforms.tail_nodes(["pad", "xdut.a"], [[0.0, 1.0]])


def test_a_waveform_past_the_row_limit_is_left_out(monkeypatch):
    print("a waveform that 1000 rows cannot meet is left out with the reason, not a stop")
    monkeypatch.setattr(waveforms, "MAX_ROWS", 5)
    monkeypatch.setattr(waveforms.choose_rows, "__defaults__", (waveforms.ROW_SHARE, 5))
    time, voltage = smooth(1.0, 3.0, 60.0, 501)
    settled = waveform("rising_gnd", time, voltage, 0.0, voltage[-1])
    table, left_out = waveforms.vt_table("rising_gnd", {"typ": settled, "min": settled, "max": settled},
                                         {"typ": 3.3, "min": 3.0, "max": 5.5})
    assert table is None and "5 rows reproduce" in left_out["typ"]
