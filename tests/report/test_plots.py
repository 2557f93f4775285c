"""Table plots and unseen points in table terms"""

import numpy as np
import pytest

from odpad_ivwatch.report import plots
from odpad_ivwatch.ibis.model import IbisModel, IbisRamp, IbisTable
from odpad_ivwatch.ibis.parse import read_ibs
from odpad_ivwatch.ibis.write import write_ibs
from odpad_ivwatch.extract.subtract import KEYWORDS, TABLES
from odpad_ivwatch.extract.sweep import Curve

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
FILE_NAME = "plot_pad.ibs"
VC_MV = 3000

# rows (mV) and slope (A/mV) of four straight tables
LINES = {
    "pulldown": ([-3000, 0, 1000, 4000, 6000], 2e-5),
    "pullup": ([-3000, 0, 2000, 6000], -3e-5),
    "gnd_clamp": ([-3600, -600, -10, 0], 4e-6),
    "power_clamp": ([-3600, -600, 0, 3000], -5e-6),
}
CORNERS = {"typ": ("tt", 3300), "min": ("ss", 3000), "max": ("ff", 5500)}
SPANS = {"pulldown": (-3300, 6600), "pullup": (-3300, 6600), "gnd_clamp": (-3600, 0), "power_clamp": (-3600, 5500)}
SCALE = {"typ": 1.0, "min": 0.7, "max": 1.4}


def straight_tables(lines=LINES):
    return {table: (np.array(rows, dtype=np.int64), slope * np.array(rows, dtype=float))
            for table, (rows, slope) in lines.items()}


def unseen_of(low, high, z):
    return {mode: (np.array(pad, dtype=float), np.array(current, dtype=float))
            for mode, (pad, current) in {"low": low, "high": high, "z": z}.items()}


def table_current(table, voltage_mv):
    """A made-up table with a bend, so the grid and the rows differ between rows."""
    slope = {"pulldown": 0.02, "pullup": -0.02, "gnd_clamp": 0.01, "power_clamp": -0.01}[table]
    volts = np.asarray(voltage_mv, dtype=float) / 1000
    return slope * np.tanh(volts / 0.8) + 1e-4 * volts


def plot_model(na_column=None):
    """A written model of the four tables with three columns, as the strict reader returns it."""
    tables = []
    for table in TABLES:
        low, high = SPANS[table]
        rows = np.linspace(low, high, 7).round(-1).astype(np.int64)
        columns = {column: SCALE[column] * table_current(table, rows) for column in CORNERS}
        if na_column is not None and table == na_column[0]:
            columns[na_column[1]] = None
        tables.append(IbisTable(KEYWORDS[table], rows, columns))
    ramp = (0.9, 1e-9)
    return IbisModel(
        file_name=FILE_NAME, file_rev="1.0", date="plot test", source=["Made-up tables."], notes=[],
        disclaimer=[], copyright=[], component="plot_pad", manufacturer="test", pin_name="PAD",
        signal_name="PAD", model_name="plot_pad", model_type="I/O", polarity="Non-Inverting",
        enable="Active-Low", c_comp={"typ": 2e-12, "min": 1.8e-12, "max": 2.2e-12},
        voltage_range={"typ": 3.3, "min": 3.0, "max": 5.5},
        temperature_range={"typ": 25.0, "min": 100.0, "max": -40.0},
        vinl={"typ": 0.8, "min": 0.75, "max": 0.85}, vinh={"typ": 2.0, "min": 1.9, "max": 2.1},
        tables=tables, ramp=IbisRamp(50.0, {c: ramp for c in CORNERS}, {c: ramp for c in CORNERS}))


def grid_tables():
    result = {}
    for column in CORNERS:
        result[column] = {}
        for table in TABLES:
            low, high = SPANS[table]
            voltage_mv = np.arange(low, high + 1, 50, dtype=np.int64)
            result[column][table] = Curve(voltage_mv, SCALE[column] * table_current(table, voltage_mv))
    return result


def test_unseen_points_in_table_terms():
    print("straight tables at Vc 3.0 V: each table gets the transistor current less the other tables of its mode")
    unseen = unseen_of(low=([5123], [0.14]), high=([-1234], [-0.2]), z=([-333, 1777, 3500], [-0.01, 0.02, 0.03]))
    result = plots.unseen_in_table_terms(straight_tables(), "typ", VC_MV, unseen)
    for table, (x_mv, current) in result.items():
        print(f"  {table}: {x_mv} mV, {current} A")

    # pulldown at 5.123 V, last interval: 0.14 - 4e-6 * 5123 - (-5e-6) * (3000 - 5123)
    assert result["pulldown"][0] == pytest.approx([5123])
    assert result["pulldown"][1] == pytest.approx([0.108893])

    # pullup at -1.234 V lands at 4.234 V, last interval: -0.2 - 4e-6 * (-1234) - (-5e-6) * 4234
    assert result["pullup"][0] == pytest.approx([4234])
    assert result["pullup"][1] == pytest.approx([-0.173894])

    # GND clamp at -0.333 V: -0.01 - (-5e-6) * 3333, the POWER clamp beyond its last row
    assert result["gnd_clamp"][0] == pytest.approx([-333])
    assert result["gnd_clamp"][1] == pytest.approx([0.006665])

    # POWER clamp at 3.5 V and 1.777 V: 0.03 - 4e-6 * 3500 and 0.02 - 4e-6 * 1777
    assert result["power_clamp"][0] == pytest.approx([-500, 1223])
    assert result["power_clamp"][1] == pytest.approx([0.016, 0.012892])


def test_points_off_the_written_axis_are_dropped():
    print("unseen points whose table voltage falls outside the written rows are not plotted")
    unseen = unseen_of(low=([-3100, 100, 7000], [0.0, 0.0, 0.0]), high=([-3500, 2999, 6500], [0.0, 0.0, 0.0]),
                       z=([-4000, 7000], [0.0, 0.0]))
    result = plots.unseen_in_table_terms(straight_tables(), "typ", VC_MV, unseen)
    assert result["pulldown"][0] == pytest.approx([100])
    assert result["pullup"][0] == pytest.approx([1])
    assert len(result["gnd_clamp"][0]) == 0
    assert len(result["power_clamp"][0]) == 0


def test_clamps_take_their_own_side_of_zero():
    print("both clamp axes reach past 0 V in table terms: the GND clamp keeps pad <= 0, the POWER clamp pad >= 0")
    lines = dict(LINES, gnd_clamp=([-3600, 0, 500], 4e-6), power_clamp=([-3600, 0, 5500], -5e-6))
    unseen = unseen_of(low=([0], [0.0]), high=([0], [0.0]), z=([-200, 0, 300], [0.0, 0.0, 0.0]))
    result = plots.unseen_in_table_terms(straight_tables(lines), "min", VC_MV, unseen)
    assert result["gnd_clamp"][0] == pytest.approx([-200, 0])
    assert result["power_clamp"][0] == pytest.approx([2700, 3000])


def test_every_table_corner_and_scale_is_written(tmp_path):
    print("4 tables x 3 corners x 2 scales from a model read back by the strict reader; ss has no playback")
    ibs_path = tmp_path / FILE_NAME
    write_ibs(plot_model(), ibs_path)
    model = read_ibs(ibs_path)
    rng = np.random.default_rng(7)
    unseen = {}
    for column in ("typ", "max"):
        pad = {mode: np.sort(rng.uniform(-3000, 6000, 20)) for mode in ("low", "high", "z")}
        unseen[column] = {mode: (points, 0.02 * np.tanh(points / 800)) for mode, points in pad.items()}

    paths = plots.write_plots(model, CORNERS, grid_tables(), unseen, tmp_path / "plots")
    print(f"  {len(paths)} files")
    expected = {f"{table}_{corner}_{scale}.png" for table in TABLES for corner, _ in CORNERS.values()
                for scale in ("linear", "log")}
    assert len(paths) == 24
    assert {path.name for path in paths} == expected
    assert {path.name for path in (tmp_path / "plots").iterdir()} == expected
    for path in paths:
        data = path.read_bytes()
        assert data[:8] == PNG_SIGNATURE and len(data) > 1000, path.name


def test_playback_record_is_read(tmp_path):
    path = tmp_path / "transistor.npz"
    np.savez(path, low_mv=[1.5, 2.5], low_a=[1e-3, 2e-3], high_mv=[3.5], high_a=[-1e-3], z_mv=[], z_a=[])
    unseen = plots.read_unseen(path)
    assert unseen["low"][0] == pytest.approx([1.5, 2.5])
    assert unseen["high"][1] == pytest.approx([-1e-3])
    assert len(unseen["z"][0]) == 0


def test_bad_playback_records_fail(tmp_path):
    print("a missing record, a missing array, unequal arrays and a garbled file each name the path")
    path = tmp_path / "transistor.npz"
    with pytest.raises(plots.PlotError, match="transistor.npz does not exist"):
        plots.read_unseen(path)

    np.savez(path, low_mv=[1.0], low_a=[1e-3], high_mv=[2.0], high_a=[1e-3], z_mv=[3.0])
    with pytest.raises(plots.PlotError, match="transistor.npz has no z_a array"):
        plots.read_unseen(path)

    np.savez(path, low_mv=[1.0, 2.0], low_a=[1e-3], high_mv=[2.0], high_a=[1e-3], z_mv=[3.0], z_a=[0.0])
    with pytest.raises(plots.PlotError, match="transistor.npz: low_mv holds 2 values but low_a holds 1"):
        plots.read_unseen(path)

    path.write_text("not an archive\n")
    with pytest.raises(plots.PlotError, match="transistor.npz"):
        plots.read_unseen(path)


def test_na_column_fails(tmp_path):
    model = plot_model(na_column=("pullup", "min"))
    with pytest.raises(plots.PlotError, match=r"\[Pullup\] has no complete min column"):
        plots.write_plots(model, CORNERS, grid_tables(), {}, tmp_path)
    assert not list(tmp_path.iterdir())


def test_missing_playback_mode_fails():
    unseen = unseen_of(low=([0], [0.0]), high=([0], [0.0]), z=([0], [0.0]))
    del unseen["z"]
    with pytest.raises(plots.PlotError, match="the typ playback has no z points"):
        plots.unseen_in_table_terms(straight_tables(), "typ", VC_MV, unseen)


def input_model():
    """The plot model with the clamp tables alone, as an input pad's model holds them."""
    model = plot_model()
    model.tables = [table for table in model.tables if table.keyword in ("GND Clamp", "POWER Clamp")]
    return model


def test_input_pad_plots_the_clamps_alone(tmp_path):
    print("an input pad: 2 clamp tables x 3 corners x 2 scales, unseen points of mode z only")
    rng = np.random.default_rng(11)
    points = np.sort(rng.uniform(-3000, 6000, 20))
    unseen = {"typ": {"z": (points, 0.01 * np.tanh(points / 800))}}
    paths = plots.write_plots(input_model(), CORNERS, grid_tables(), unseen, tmp_path / "plots", modes=("z",))
    expected = {f"{table}_{corner}_{scale}.png" for table in ("gnd_clamp", "power_clamp")
                for corner, _ in CORNERS.values() for scale in ("linear", "log")}
    print(f"  {len(paths)} files")
    assert {path.name for path in paths} == expected
    for path in paths:
        assert path.read_bytes()[:8] == PNG_SIGNATURE

    # the clamps of an input pad in table terms: each less the other one's rows
    result = plots.unseen_in_table_terms(straight_tables(), "typ", VC_MV,
                                         {"z": (np.array([-333.0]), np.array([-0.01]))}, modes=("z",))
    assert set(result) == {"gnd_clamp", "power_clamp"}
    assert result["gnd_clamp"][1] == pytest.approx([0.006665])


def test_input_pad_records_and_models_out_of_step_fail(tmp_path):
    print("an input pad's playback record with driving points, or a model with driver tables, is refused")
    path = tmp_path / "transistor.npz"
    np.savez(path, z_mv=[1.0, 2.0], z_a=[1e-3, 2e-3])
    unseen = plots.read_unseen(path, modes=("z",))
    assert list(unseen) == ["z"] and unseen["z"][1] == pytest.approx([1e-3, 2e-3])
    with pytest.raises(plots.PlotError, match="has no low_mv or low_a array"):
        plots.read_unseen(path)
    np.savez(path, low_mv=[1.0], low_a=[1e-3], z_mv=[1.0], z_a=[1e-3])
    with pytest.raises(plots.PlotError, match="holds low points, which an input pad does not have"):
        plots.read_unseen(path, modes=("z",))
    with pytest.raises(plots.PlotError, match=r"\[Pulldown\], \[Pullup\] is not a table of the modes z"):
        plots.write_plots(plot_model(), CORNERS, grid_tables(), {}, tmp_path / "plots", modes=("z",))
    with pytest.raises(plots.PlotError, match=r"\[Pulldown\] is missing"):
        plots.write_plots(input_model(), CORNERS, grid_tables(), {}, tmp_path / "plots")
    assert not (tmp_path / "plots").exists()
