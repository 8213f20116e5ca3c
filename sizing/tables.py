import math
from pathlib import Path

import numpy as np

SWEPT = ("l", "w", "vds", "vgs", "id", "gm", "gds", "vt", "vdsat",
         "cgg", "cgs", "cgd", "cdd", "css", "cjd", "cjs", "cgso", "cgdo")
DERIVED = ("gm_id", "id_wl", "gm_gds", "ft")
REQUIRED = SWEPT + DERIVED
MIN_ROWS = 50


class TableError(ValueError):
    pass


def load_table(path, required=REQUIRED, min_rows=MIN_ROWS):
    """Read a sweep table and refuse one that is missing, short or not all numbers."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table is missing (run `make tables`)")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path}: table is empty")
    columns = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in required if name not in columns]
    if missing:
        raise TableError(f"{path}: missing column(s) {', '.join(missing)}")
    if len(lines) - 1 < min_rows:
        raise TableError(f"{path}: {len(lines) - 1} data rows, at least {min_rows} needed")

    values = np.empty((len(lines) - 1, len(columns)))
    for row, line in enumerate(lines[1:]):
        cells = line.split(",")
        if len(cells) != len(columns):
            raise TableError(f"{path}: line {row + 2} has {len(cells)} cells, header has {len(columns)}")
        for col, cell in enumerate(cells):
            try:
                values[row, col] = float(cell)
            except ValueError:
                raise TableError(f"{path}: line {row + 2}, column {columns[col]}: "
                                 f"'{cell.strip()}' is not a number") from None
    bad = ~np.isfinite(values)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise TableError(f"{path}: line {row + 2}, column {columns[col]} is not finite")
    return Table(path, {name: values[:, k] for k, name in enumerate(columns)})


class Table:
    def __init__(self, path, data):
        self.path = Path(path)
        self.data = data
        self.lengths = sorted(set(np.round(data["l"], 6)))
        self.vds_values = sorted(set(np.round(data["vds"], 6)))

    def _curve_at(self, length, vds):
        mask = (np.abs(self.data["l"] - length) < 1e-6) & (np.abs(self.data["vds"] - vds) < 1e-6)
        if not mask.any():
            raise TableError(f"{self.path}: no rows at L = {length} um, Vds = {vds} V")
        order = np.argsort(self.data["vgs"][mask])
        return {name: column[mask][order] for name, column in self.data.items()}

    def curve(self, length, vds):
        """All columns against Vgs at one swept L, linear in Vds between swept values."""
        if not any(abs(length - swept) < 1e-6 for swept in self.lengths):
            raise TableError(f"{self.path}: L = {length} um was not swept ({self.lengths})")
        grid = np.array(self.vds_values)
        vds = float(np.clip(vds, grid[0], grid[-1]))
        upper = int(np.searchsorted(grid, vds))
        if upper == 0 or abs(grid[min(upper, len(grid) - 1)] - vds) < 1e-9:
            return self._curve_at(length, grid[min(upper, len(grid) - 1)])
        low, high = self._curve_at(length, grid[upper - 1]), self._curve_at(length, grid[upper])
        vgs = np.intersect1d(np.round(low["vgs"], 6), np.round(high["vgs"], 6))
        weight = (vds - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
        result = {}
        for name in low:
            a = np.interp(vgs, low["vgs"], low[name])
            b = np.interp(vgs, high["vgs"], high[name])
            result[name] = a + weight * (b - a)
        result["vgs"] = vgs
        return result

    def _strong_side(self, curve):
        # Past the gm/ID peak, gm/ID falls and ID/(W/L) rises monotonically with Vgs.
        start = int(np.argmax(curve["gm_id"]))
        return {name: column[start:] for name, column in curve.items()}

    def at_gm_id(self, length, vds, gm_id):
        side = self._strong_side(self.curve(length, vds))
        if not side["gm_id"][-1] <= gm_id <= side["gm_id"][0]:
            raise TableError(f"{self.path}: gm/ID = {gm_id} is outside the sweep at L = {length} um")
        key = side["gm_id"][::-1]
        return {name: float(np.interp(gm_id, key, column[::-1])) for name, column in side.items()}

    def at_id_wl(self, length, vds, id_wl):
        side = self._strong_side(self.curve(length, vds))
        if not side["id_wl"][0] <= id_wl <= side["id_wl"][-1]:
            raise TableError(f"{self.path}: ID/(W/L) = {id_wl:.3g} A is outside the sweep at L = {length} um")
        key = np.log(side["id_wl"])
        return {name: float(np.interp(math.log(id_wl), key, column)) for name, column in side.items()}
