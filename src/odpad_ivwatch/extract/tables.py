"""Typ/min/max tables on one axis"""

from dataclasses import dataclass, field

import numpy as np

from .subtract import KEYWORDS, VCC_RELATIVE, SubtractError, checked_modes, tables_of
from .sweep import FINE_MV, MODES, bound

COLUMNS = ("typ", "min", "max")
CONVENTIONS = ("slope", "hold")
MAX_ROWS = 100
TARGET = 0.5
FLAT_CHANGE_A = 5e-6
FLAT_STEPS_MV = (FINE_MV, 5, 2, 1)
MODE_TABLES = {
    "low": ("pulldown", "gnd_clamp", "power_clamp"),
    "high": ("pullup", "gnd_clamp", "power_clamp"),
    "z": ("gnd_clamp", "power_clamp"),
}
FLAT_END = {"gnd_clamp", "power_clamp"}


class TableError(Exception):
    pass


def interpolate(rows_mv, values, x_mv, convention):
    """Linear inside the rows; beyond them along the last two rows ('slope') or flat ('hold')."""
    rows = np.asarray(rows_mv, dtype=float)
    values = np.asarray(values, dtype=float)
    x = np.asarray(x_mv, dtype=float)
    result = np.interp(x, rows, values)
    if convention == "slope":
        below = x < rows[0]
        above = x > rows[-1]
        left = (values[1] - values[0]) / (rows[1] - rows[0])
        right = (values[-1] - values[-2]) / (rows[-1] - rows[-2])
        result = np.where(below, values[0] + left * (x - rows[0]), result)
        result = np.where(above, values[-1] + right * (x - rows[-1]), result)
    elif convention != "hold":
        raise TableError(f"unknown extrapolation convention {convention}")
    return result


def shared_axes(vtyp_mv, vlow_mv, vcc_mv):
    return {
        "pulldown": (-vtyp_mv, 2 * vtyp_mv),
        "pullup": (-vtyp_mv, 2 * vtyp_mv),
        "gnd_clamp": (vlow_mv, 0),
        "power_clamp": (vlow_mv, max(vcc_mv)),
    }


def coordinate(table, vc_mv, pad_mv):
    return vc_mv - pad_mv if table in VCC_RELATIVE else pad_mv


@dataclass
class Table:
    name: str
    span: tuple
    rows_mv: np.ndarray
    columns: dict
    pins: dict = field(default_factory=dict)
    flat_change: float = 0.0

    @property
    def keyword(self):
        return KEYWORDS[self.name]


@dataclass
class TableSet:
    tables: dict
    excess: dict
    stuck: list
    full: list
    modes: tuple = MODES


class Assembler:
    """Row choice by greedy insertion on the summed model of every mode at every corner.

    The modes are those that subtraction recorded in the typ column (low, high and z for an output
    pad, z alone for an input pad, whose tables are then the two clamps). Every column must agree,
    and so must modes when it is given.
    """

    def __init__(self, corner_tables, vtyp_mv, vlow_mv, anchors=None, modes=None):
        self.corners = corner_tables
        self.columns = [column for column in COLUMNS if column in corner_tables]
        if self.columns[:1] != ["typ"]:
            raise TableError("the typ column is missing")
        try:
            self.modes = checked_modes(corner_tables["typ"].modes if modes is None else modes, "row choice")
        except SubtractError as error:
            raise TableError(str(error)) from None
        self.mode_tables = {mode: MODE_TABLES[mode] for mode in self.modes}
        self.names = tables_of(self.modes)
        self.check_modes()
        self.spans = shared_axes(vtyp_mv, vlow_mv, [corner_tables[c].vc_mv for c in self.columns])
        self.check_cover()
        self.candidates = {table: self.candidate_rows(table) for table in self.names}
        self.pins = {table: {} for table in self.names}
        self.flat_change = {table: 0.0 for table in self.names}
        self.rows = {table: [self.spans[table][0], self.spans[table][1]] for table in self.names}
        for table in FLAT_END:
            self.flatten_end(table)
        for column, points in (anchors or {}).items():
            for mode, pad_mv in points:
                self.anchor(column, mode, pad_mv)

    def check_modes(self):
        """Every column must come from the same modes and hold exactly their tables."""
        for column in self.columns:
            corner = self.corners[column]
            if tuple(corner.modes) != self.modes:
                raise TableError(f"the {column} column ({corner.corner}) was subtracted for the modes "
                                 f"{', '.join(corner.modes)}, not {', '.join(self.modes)}")
            if set(corner.tables) != set(self.names):
                held = ", ".join(f"[{KEYWORDS.get(table, table)}]" for table in corner.tables) or "no table"
                raise TableError(f"the {column} column ({corner.corner}) holds {held}, not the tables of the "
                                 f"modes {', '.join(self.modes)}")

    def check_cover(self):
        for table in self.names:
            low, high = self.spans[table]
            for column in self.columns:
                corner = self.corners[column]
                axis = corner.tables[table].voltage_mv
                top = high
                if table == "power_clamp":
                    # the overlap rule holds a column's 0 V value beyond its own Vc
                    top = min(high, corner.vc_mv)
                if axis[0] > low or axis[-1] < top:
                    raise TableError(
                        f"[{KEYWORDS[table]}]: the {column} column ({corner.corner}) covers "
                        f"{axis[0]}..{axis[-1]} mV, not the shared axis {low}..{high} mV")

    def candidate_rows(self, table):
        low, high = self.spans[table]
        points = np.unique(np.concatenate([self.corners[c].tables[table].voltage_mv for c in self.columns]))
        return set(int(x) for x in points[(points >= low) & (points <= high)])

    def column_value(self, table, column, x_mv):
        """A column's own data at table voltages, held flat beyond its ends."""
        curve = self.corners[column].tables[table]
        return np.interp(np.asarray(x_mv, dtype=float), curve.voltage_mv, curve.current)

    def flatten_end(self, table):
        """End the table in two rows of equal current just inside its high end."""
        end = self.spans[table][1]
        end_values = {column: float(self.column_value(table, column, end)) for column in self.columns}
        chosen = None
        for step in FLAT_STEPS_MV:
            change = max(abs(float(self.column_value(table, column, end - step)) - end_values[column])
                         for column in self.columns)
            if change <= FLAT_CHANGE_A:
                chosen = (step, change)
                break
        if chosen is None:
            step = FLAT_STEPS_MV[-1]
            chosen = (step, max(abs(float(self.column_value(table, column, end - step)) - end_values[column])
                                for column in self.columns))
        inner = end - chosen[0]
        self.pins[table][end] = end_values
        self.pins[table][inner] = end_values
        self.flat_change[table] = chosen[1]
        self.rows[table].append(inner)
        self.candidates[table].add(inner)

    def anchor(self, column, mode, pad_mv):
        """Take the column's grid points on both sides of a pad voltage as rows of every table of the mode.

        A fixture's DC end then falls between two swept points in every table that the load line
        reads, so the tables solve for it as closely as the grid allows.
        """
        if column not in self.corners:
            raise TableError(f"an anchor names the column {column}, which is not extracted")
        if mode not in self.mode_tables:
            raise TableError(f"an anchor names the mode {mode}, which is not one of {', '.join(self.modes)}")
        if not np.isfinite(pad_mv):
            raise TableError(f"an anchor of the {column} column is not a finite voltage")
        corner = self.corners[column]
        for table in self.mode_tables[mode]:
            x = coordinate(table, corner.vc_mv, pad_mv)
            low, high = self.spans[table]
            if not low <= x <= high:
                continue
            grid = corner.tables[table].voltage_mv
            below = grid[grid <= x]
            above = grid[grid >= x]
            neighbours = [int(below.max())] if len(below) else []
            neighbours += [int(above.min())] if len(above) else []
            for row in neighbours:
                if row not in self.rows[table]:
                    self.rows[table].append(row)
                    self.candidates[table].add(row)

    def row_values(self, table, column):
        rows = np.array(sorted(self.rows[table]), dtype=np.int64)
        values = self.column_value(table, column, rows)
        for index, x in enumerate(rows):
            pinned = self.pins[table].get(int(x))
            if pinned is not None:
                values[index] = pinned[column]
        return rows, values

    def exact(self, table, column, x_mv):
        """The column's data as the written table should give it, pins included."""
        low, high = self.spans[table]
        x = np.clip(np.asarray(x_mv, dtype=float), low, high)
        values = self.column_value(table, column, x)
        for pinned_x, pinned in self.pins[table].items():
            values = np.where(x == pinned_x, pinned[column], values)
        return values

    def model(self, column, mode, pad_mv, convention):
        corner = self.corners[column]
        total = np.zeros(len(pad_mv))
        for table in self.mode_tables[mode]:
            rows, values = self.row_values(table, column)
            total += interpolate(rows, values, coordinate(table, corner.vc_mv, pad_mv), convention)
        return total

    def excess(self):
        """Worst excess over both conventions at every grid point, by column and mode."""
        result = {}
        for column in self.columns:
            corner = self.corners[column]
            for mode in self.mode_tables:
                curve = corner.curves[mode]
                worst = np.zeros(len(curve.voltage_mv))
                for convention in CONVENTIONS:
                    model = self.model(column, mode, curve.voltage_mv, convention)
                    worst = np.maximum(worst, np.abs(model - curve.current) / bound(curve.current))
                result[(column, mode)] = (curve.voltage_mv, worst)
        return result

    def local_error(self, table, column, x_mv):
        rows, values = self.row_values(table, column)
        exact = float(self.exact(table, column, [x_mv])[0])
        return max(abs(float(interpolate(rows, values, [x_mv], convention)[0]) - exact)
                   for convention in CONVENTIONS)

    def choose(self):
        stuck = set()
        full = set()
        for _ in range(sum(len(rows) for rows in self.candidates.values())):
            worst = worst_point(self.excess(), stuck)
            if worst is None:
                break
            (column, mode, pad_mv), _ = worst
            vc_mv = self.corners[column].vc_mv
            options = []
            for table in self.mode_tables[mode]:
                x = coordinate(table, vc_mv, pad_mv)
                if x not in self.candidates[table] or x in self.rows[table]:
                    continue
                if len(self.rows[table]) >= MAX_ROWS:
                    full.add(table)
                    continue
                options.append((self.local_error(table, column, x), table, x))
            options = [option for option in options if option[0] > 0]
            if not options:
                stuck.add((column, mode, pad_mv))
                continue
            _, table, x = max(options)
            self.rows[table].append(x)
        return stuck, full

    def result(self):
        stuck, full = self.choose()
        tables = {}
        for table in self.names:
            columns = {}
            rows = None
            for column in self.columns:
                rows, columns[column] = self.row_values(table, column)
            tables[table] = Table(table, self.spans[table], rows, columns,
                                  dict(self.pins[table]), self.flat_change[table])
        scores = self.excess()
        excess = {key: float(np.max(values)) for key, (_, values) in scores.items()}
        stuck_points = sorted((column, mode, pad, float(scores[(column, mode)][1][
            np.flatnonzero(scores[(column, mode)][0] == pad)[0]])) for column, mode, pad in stuck)
        return TableSet(tables, excess, stuck_points, sorted(full), self.modes)


def worst_point(scores, stuck=()):
    """The grid point of largest excess above the target that is not stuck, with its excess."""
    worst = None
    for (column, mode), (pad_mv, values) in scores.items():
        for index in np.argsort(values)[::-1]:
            if values[index] <= TARGET:
                break
            point = (column, mode, int(pad_mv[index]))
            if point in stuck:
                continue
            if worst is None or values[index] > worst[1]:
                worst = (point, float(values[index]))
            break
    return worst


def assemble(corner_tables, vtyp_mv, vlow_mv, anchors=None, modes=None):
    return Assembler(corner_tables, vtyp_mv, vlow_mv, anchors, modes).result()
