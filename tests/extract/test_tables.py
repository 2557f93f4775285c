"""Subtraction, row choice and interpolation"""

import numpy as np
import pytest

from odpad_ivwatch.extract import subtract, sweep, tables
from odpad_ivwatch.extract.sweep import Curve


def diode(voltage_v, knee=0.7, slope=0.05, series=5.0):
    """A clamp diode: an exponential knee that turns into a 5 ohm line."""
    return slope / series * np.logaddexp(0, (voltage_v - knee) / slope)


def pad_curves(vc_mv, vtyp_mv, vlow_mv, termination=None, strength=1.0):
    """Driving and three-state curves of a made-up pad: two clamp diodes, two 50 ohm drivers."""
    spans = sweep.ranges(vtyp_mv, vc_mv, vlow_mv)
    curves = {}
    for mode in ("low", "high", "z"):
        voltage_mv = np.arange(spans[mode][0], spans[mode][1] + 1, 50, dtype=np.int64)
        volts = voltage_mv / 1000
        vc = vc_mv / 1000
        current = -diode(-volts) + diode(volts - vc)
        if termination == "gnd":
            current = current + volts / 1000
        elif termination == "vcc":
            current = current + (volts - vc) / 1000
        if mode == "low":
            current = current + strength * np.tanh(volts / 0.5) * 0.02
        elif mode == "high":
            current = current + strength * np.tanh((volts - vc) / 0.5) * 0.02
        curves[mode] = Curve(voltage_mv, current)
    return curves


def corner_set(termination=None):
    vtyp, vccs = 3300, {"typ": 3300, "min": 3000, "max": 5500}
    vlow = sweep.lowest_pad_mv(vtyp, vccs.values())
    corner_tables = {}
    for index, (column, vc) in enumerate(vccs.items()):
        curves = pad_curves(vc, vtyp, vlow, termination, strength=1.0 + 0.1 * index)
        corner_tables[column] = subtract.subtract(column, vc, curves, vlow)
    return corner_tables, vtyp, vlow


def test_interpolation_off_grid_and_beyond_both_ends():
    print("rows 0, 10, 25, 45 mV with currents 1, 3, 4, 9: every segment's slope differs")
    rows = np.array([0, 10, 25, 45])
    values = np.array([1.0, 3.0, 4.0, 9.0])
    x = np.array([-10, 5, 17, 40, 60])
    slope = tables.interpolate(rows, values, x, "slope")
    hold = tables.interpolate(rows, values, x, "hold")
    print(f"  slope {slope}, hold {hold}")
    assert slope == pytest.approx([-1.0, 2.0, 3.0 + 7 / 15, 9.0 - 5 * 0.25, 9.0 + 15 * 0.25])
    assert hold == pytest.approx([1.0, 2.0, 3.0 + 7 / 15, 7.75, 9.0])
    with pytest.raises(tables.TableError):
        tables.interpolate(rows, values, x, "cubic")


def test_subtraction_sign_and_ranges():
    print("whole-curve subtraction of a made-up pad at tt")
    vlow = sweep.lowest_pad_mv(3300, [3300, 3000, 5500])
    curves = pad_curves(3300, 3300, vlow)
    result = subtract.subtract("tt", 3300, curves, vlow)
    pulldown = result.tables["pulldown"]
    pullup = result.tables["pullup"]
    assert pulldown.voltage_mv[0] == -3300 and pulldown.voltage_mv[-1] == 6600
    assert pullup.voltage_mv[0] == -3300 and pullup.voltage_mv[-1] == 6600

    # the pulldown sinks current from a pad above 0 V, the pullup sources it below Vcc
    assert pulldown.current[np.searchsorted(pulldown.voltage_mv, 1650)] > 0.01
    assert pullup.current[np.searchsorted(pullup.voltage_mv, 1650)] < -0.01
    gnd = result.tables["gnd_clamp"]
    assert gnd.voltage_mv[0] == -3600 and gnd.voltage_mv[-1] == 0 and gnd.current[-1] == 0
    power = result.tables["power_clamp"]
    assert power.voltage_mv[0] == -3600 and power.voltage_mv[-1] == 3300


def test_missing_three_state_sweep_fails():
    vlow = -3600
    curves = pad_curves(3300, 3300, vlow)
    del curves["z"]
    with pytest.raises(subtract.SubtractError, match="three-state sweep is missing"):
        subtract.subtract("tt", 3300, curves, vlow)


def test_data_leak_in_both_orders():
    print("the data-leak figure is the larger difference, whichever sweep is higher")
    voltage = np.array([0, 50, 100])
    z = Curve(voltage, np.array([0.0, 0.0, 1e-3]))
    for delta in (100e-6, -100e-6):
        z_high = Curve(voltage, np.array([0.0, delta, 1e-3]))
        figure = subtract.data_leak({"z": z, "z_high": z_high}, "tt")
        assert figure == pytest.approx(2.0)


def test_pullup_is_taken_against_data_low_even_with_a_leak():
    print("a leaking three-state sweep with data high never enters the pullup")
    vlow = -3600
    curves = pad_curves(3300, 3300, vlow)
    leak = Curve(curves["z"].voltage_mv, curves["z"].current + 1e-3)
    plain = subtract.subtract("tt", 3300, curves, vlow)
    curves["z_high"] = leak
    leaky = subtract.subtract("tt", 3300, curves, vlow)
    assert leaky.data_leak > 1.0
    assert np.array_equal(plain.tables["pullup"].current, leaky.tables["pullup"].current)


def test_tables_meet_half_the_bound_on_a_made_up_pad():
    print("row choice on a made-up pad at three corners")
    corner_tables, vtyp, vlow = corner_set()
    table_set = tables.assemble(corner_tables, vtyp, vlow)
    for name, table in table_set.tables.items():
        print(f"  {name}: {len(table.rows_mv)} rows")
        assert 2 <= len(table.rows_mv) <= tables.MAX_ROWS
    assert max(table_set.excess.values()) <= tables.TARGET
    assert not table_set.stuck


def test_clamp_tables_end_flat():
    print("both clamp tables end in two rows of equal current in every column")
    corner_tables, vtyp, vlow = corner_set()
    table_set = tables.assemble(corner_tables, vtyp, vlow)
    for name in ("gnd_clamp", "power_clamp"):
        table = table_set.tables[name]
        for column, values in table.columns.items():
            assert values[-1] == values[-2], (name, column)
        assert table.rows_mv[-1] - table.rows_mv[-2] <= sweep.FINE_MV


def test_ff_gnd_clamp_end_slope():
    print("design review case: the ff GND clamp chord from -0.35 V to 0 V extrapolated to 3.0 V")
    rows = np.array([-3600, -350, 0])
    values = np.array([-1.0, -11.8e-6, 0.0])
    tail = tables.interpolate(rows, values, np.array([3000]), "slope")[0]
    print(f"  without a flat end: {tail * 1e6:.1f} uA at 3.0 V")
    assert tail == pytest.approx(101e-6, rel=0.02)

    # the written table repeats its last current just inside the end
    corner_tables, vtyp, vlow = corner_set()
    gnd = tables.assemble(corner_tables, vtyp, vlow).tables["gnd_clamp"]
    for column in ("typ", "min", "max"):
        tail = tables.interpolate(gnd.rows_mv, gnd.columns[column], np.array([3000, 5500]), "slope")
        assert np.all(tail == gnd.columns[column][-1])


@pytest.mark.parametrize("termination", ["vcc", "gnd"])
def test_termination_counted_once(termination):
    print(f"1 kohm to {termination}: the summed clamps equal the three-state current at every grid point")
    corner_tables, vtyp, vlow = corner_set(termination)
    table_set = tables.assemble(corner_tables, vtyp, vlow)
    for column, corner in corner_tables.items():
        z = corner.curves["z"]
        for convention in tables.CONVENTIONS:
            total = np.zeros(len(z.voltage_mv))
            for name in ("gnd_clamp", "power_clamp"):
                table = table_set.tables[name]
                x = tables.coordinate(name, corner.vc_mv, z.voltage_mv)
                total += tables.interpolate(table.rows_mv, table.columns[column], x, convention)
            excess = np.abs(total - z.current) / sweep.bound(z.current)
            print(f"  {column} {convention}: worst {excess.max():.3f}")
            assert excess.max() <= tables.TARGET


def test_column_short_of_the_axis_is_named():
    corner_tables, vtyp, vlow = corner_set()
    short = corner_tables["min"].tables["pulldown"]
    corner_tables["min"].tables["pulldown"] = Curve(short.voltage_mv[2:], short.current[2:])
    with pytest.raises(tables.TableError, match=r"\[Pulldown\]: the min column"):
        tables.assemble(corner_tables, vtyp, vlow)


def test_worst_point_chosen_in_both_orders():
    print("the greedy step takes the larger excess whichever corner holds it")
    pad = np.array([0, 50, 100])
    for first, second in ((0.7, 0.9), (0.9, 0.7)):
        scores = {("min", "low"): (pad, np.array([0.1, first, 0.2])),
                  ("max", "low"): (pad, np.array([0.2, 0.1, second]))}
        point, value = tables.worst_point(scores)
        assert value == max(first, second)
        assert point == (("min", "low", 50) if first > second else ("max", "low", 100))
    assert tables.worst_point(scores, stuck={("min", "low", 50), ("max", "low", 100)}) is None
    below = {("typ", "z"): (pad, np.array([0.5, 0.5, 0.49]))}
    assert tables.worst_point(below) is None


def test_full_table_is_listed():
    print("a table that cannot meet half the bound in its row limit is listed as full")
    corner_tables, vtyp, vlow = corner_set()
    limit = tables.MAX_ROWS
    tables.MAX_ROWS = 4
    try:
        table_set = tables.assemble(corner_tables, vtyp, vlow)
    finally:
        tables.MAX_ROWS = limit
    assert table_set.full
    assert table_set.stuck


def test_plan_rule_counted_a_pull_up_twice():
    print("second review, case 1: a GND clamp ending at I_z(0) counts a 1 kohm pull-up twice")
    corner_tables, vtyp, vlow = corner_set("vcc")
    table_set = tables.assemble(corner_tables, vtyp, vlow)
    typ = corner_tables["typ"]
    zero = typ.curves["z"].at(np.array([0]))[0]
    gnd = table_set.tables["gnd_clamp"]
    power = table_set.tables["power_clamp"]

    # the plan's GND clamp kept I_z(0) in its flat end
    pad = np.array([1650])
    z = typ.curves["z"].at(pad)
    written = (tables.interpolate(gnd.rows_mv, gnd.columns["typ"], pad, "hold")
               + tables.interpolate(power.rows_mv, power.columns["typ"], 3300 - pad, "hold"))
    planned = written + zero
    print(f"  I_z(0) {zero * 1e3:.2f} mA; at 1.65 V excess written "
          f"{(abs(written - z) / sweep.bound(z))[0]:.2f}, planned {(abs(planned - z) / sweep.bound(z))[0]:.1f}")
    assert (abs(written - z) / sweep.bound(z))[0] <= tables.TARGET
    assert (abs(planned - z) / sweep.bound(z))[0] > 10


def test_plan_range_could_not_pass_at_ss():
    print("second review, case 2: clamp tables from -3.3 V leave the ss sweep to -3.6 V to extrapolation")
    corner_tables, vtyp, vlow = corner_set()
    ss = corner_tables["min"]
    assert vlow == -3600 and ss.curves["z"].voltage_mv[0] == -3600
    gnd = ss.tables["gnd_clamp"]
    keep = gnd.voltage_mv >= -3300
    pad = np.array([-3575])
    held = tables.interpolate(gnd.voltage_mv[keep], gnd.current[keep], pad, "hold")
    exact = np.interp(pad, gnd.voltage_mv, gnd.current)
    figure = (abs(held - exact) / sweep.bound(exact))[0]
    print(f"  hold-last at -3.575 V: excess {figure:.2f}")
    assert figure > 1.0


def test_power_clamp_axis_takes_the_highest_vcc_in_any_order():
    for order in ([3300, 3000, 5500], [5500, 3300, 3000]):
        assert tables.shared_axes(3300, -3600, order)["power_clamp"] == (-3600, 5500)


@pytest.mark.parametrize("slope, step", [(0.49e-3, 10), (0.51e-3, 5)])
def test_flat_end_step_just_inside_the_limit(slope, step):
    print(f"a clamp end of {slope * 1e3:.2f} mA/V: the inner row is {step} mV in")
    corner_tables, vtyp, vlow = corner_set()
    for column, corner in corner_tables.items():
        gnd = corner.tables["gnd_clamp"]
        current = np.where(gnd.voltage_mv > -50, gnd.voltage_mv * slope * 1e-3, gnd.current)
        corner.tables["gnd_clamp"] = Curve(gnd.voltage_mv, current)
        fine = np.arange(-50, 1, 10)
        merged = Curve(np.union1d(gnd.voltage_mv, fine), None)
        merged.current = np.where(merged.voltage_mv > -50, merged.voltage_mv * slope * 1e-3,
                                  np.interp(merged.voltage_mv, gnd.voltage_mv, gnd.current))
        corner.tables["gnd_clamp"] = merged
    assembler = tables.Assembler(corner_tables, vtyp, vlow)
    inner = sorted(assembler.pins["gnd_clamp"])[0]
    assert inner == -step


def input_corner_set(termination=None):
    """The made-up pad's three-state curves alone, as an input pad's sweeps give them."""
    vtyp, vccs = 3300, {"typ": 3300, "min": 3000, "max": 5500}
    vlow = sweep.lowest_pad_mv(vtyp, vccs.values())
    corner_tables = {}
    for column, vc in vccs.items():
        curves = {"z": pad_curves(vc, vtyp, vlow, termination)["z"]}
        corner_tables[column] = subtract.subtract(column, vc, curves, vlow, modes=("z",))
    return corner_tables, vtyp, vlow


def test_input_pad_gets_the_clamp_tables_alone():
    print("an input pad's three-state curve is chopped as an output pad's, with no driver table or data leak")
    vlow = -3600
    curves = pad_curves(3300, 3300, vlow)
    output = subtract.subtract("tt", 3300, curves, vlow)
    result = subtract.subtract("tt", 3300, {"z": curves["z"]}, vlow, modes=("z",))
    print(f"  tables {list(result.tables)}, modes {result.modes}, data leak {result.data_leak}")
    assert list(result.tables) == ["gnd_clamp", "power_clamp"]
    assert result.modes == ("z",) and output.modes == sweep.MODES
    assert np.isnan(result.data_leak)
    for name in ("gnd_clamp", "power_clamp"):
        assert np.array_equal(result.tables[name].voltage_mv, output.tables[name].voltage_mv)
        assert np.array_equal(result.tables[name].current, output.tables[name].current)
    assert result.tables["gnd_clamp"].current[-1] == 0
    assert subtract.tables_of(("z",)) == ("gnd_clamp", "power_clamp")
    assert subtract.tables_of(sweep.MODES) == subtract.TABLES


def test_input_pad_refusals():
    print("an input pad without its three-state sweep, or with a driving sweep, and odd modes are refused")
    vlow = -3600
    curves = pad_curves(3300, 3300, vlow)
    with pytest.raises(subtract.SubtractError, match="three-state sweep is missing"):
        subtract.subtract("tt", 3300, {}, vlow, modes=("z",))
    with pytest.raises(subtract.SubtractError, match="driving-low sweep is given too"):
        subtract.subtract("tt", 3300, {"z": curves["z"], "low": curves["low"]}, vlow, modes=("z",))
    leak = Curve(curves["z"].voltage_mv, curves["z"].current)
    with pytest.raises(subtract.SubtractError, match=r"three-state \(data high\) sweep is given too"):
        subtract.subtract("tt", 3300, {"z": curves["z"], "z_high": leak}, vlow, modes=("z",))
    for modes in (("low", "z"), ("z", "z"), ()):
        with pytest.raises(subtract.SubtractError, match="neither those of an output pad"):
            subtract.subtract("tt", 3300, curves, vlow, modes=modes)

    # an output pad still needs its driving sweeps
    del curves["low"]
    with pytest.raises(subtract.SubtractError, match="driving-low sweep is missing"):
        subtract.subtract("tt", 3300, curves, vlow)


@pytest.mark.parametrize("termination", [None, "gnd"])
def test_input_pad_row_choice(termination):
    print(f"row choice of an input pad ({termination or 'clamps alone'}): two clamp tables, mode z only")
    corner_tables, vtyp, vlow = input_corner_set(termination)
    table_set = tables.assemble(corner_tables, vtyp, vlow)
    for name, table in table_set.tables.items():
        print(f"  {name}: {len(table.rows_mv)} rows")
    assert list(table_set.tables) == ["gnd_clamp", "power_clamp"]
    assert set(table_set.excess) == {(column, "z") for column in ("typ", "min", "max")}
    assert table_set.modes == ("z",)
    assert max(table_set.excess.values()) <= tables.TARGET
    assert not table_set.stuck

    # the summed clamps meet the three-state curve at every grid point
    for column, corner in corner_tables.items():
        z = corner.curves["z"]
        for convention in tables.CONVENTIONS:
            total = sum(tables.interpolate(table_set.tables[name].rows_mv, table_set.tables[name].columns[column],
                                           tables.coordinate(name, corner.vc_mv, z.voltage_mv), convention)
                        for name in ("gnd_clamp", "power_clamp"))
            assert np.max(np.abs(total - z.current) / sweep.bound(z.current)) <= tables.TARGET


def test_input_pad_modes_are_held_to():
    print("an input pad's anchors name mode z only, and columns of both kinds or stated modes that differ fail")
    corner_tables, vtyp, vlow = input_corner_set()
    # a pad at 1.234 V is 2.066 V on the typ POWER clamp axis, beyond the GND clamp
    assembler = tables.Assembler(corner_tables, vtyp, vlow, {"typ": [("z", 1234.0)]})
    assert {2050, 2100} <= set(assembler.rows["power_clamp"])
    assert not {1200, 1250} & set(assembler.rows["gnd_clamp"])
    with pytest.raises(tables.TableError, match="mode low, which is not one of z"):
        tables.Assembler(corner_tables, vtyp, vlow, {"typ": [("low", 1234.0)]})
    with pytest.raises(tables.TableError, match="subtracted for the modes z, not low, high, z"):
        tables.assemble(corner_tables, vtyp, vlow, modes=sweep.MODES)
    output, _, _ = corner_set()
    with pytest.raises(tables.TableError, match="the min column .* subtracted for the modes low, high, z, not z"):
        tables.assemble(dict(corner_tables, min=output["min"]), vtyp, vlow)
    with pytest.raises(tables.TableError, match="the min column .* subtracted for the modes z, not low, high, z"):
        tables.assemble(dict(output, min=corner_tables["min"]), vtyp, vlow)
    corner_tables["max"].tables["pulldown"] = output["max"].tables["pulldown"]
    with pytest.raises(tables.TableError, match=r"the max column \(max\) holds \[GND Clamp\]"):
        tables.assemble(corner_tables, vtyp, vlow)
