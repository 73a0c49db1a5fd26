"""Independent check of tcl/kit/table.tcl: bicorner::table::lookup against
scipy.interpolate.RegularGridInterpolator (method linear, linear extrapolation
outside the grid) on the 3x4 table of tests/unit/table.test.
Run with: python3 -m pytest tests/independent/test_table.py"""
import pathlib
import shutil
import subprocess

import numpy as np
from scipy.interpolate import RegularGridInterpolator

ROOT = pathlib.Path(__file__).resolve().parents[2]
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [0.5, 1.0, 2.0, 3.0]
# f(x1, x2) = x1^2 + 3*x1*x2 + x2^3 on the grid, rows follow index_1
VALUES = [[x1 * x1 + 3 * x1 * x2 + x2 ** 3 for x2 in INDEX_2] for x1 in INDEX_1]
# on the grid, inside, in the last interval, outside on each side, swapped
POINTS = [(1, 0.5), (2, 2), (4, 3), (1.25, 1.75), (1.75, 1.25), (3.5, 2.2),
          (5, 4), (0.5, 0.25), (0, 3.5), (4.5, 0.1), (3, 1.5)]


def tcl_lookup(points):
    """Returns bicorner::table::lookup at each point, run in tclsh."""
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh not found: the check cannot run"
    table = "index_1 {%s} index_2 {%s} values {%s}" % (
        " ".join(map(repr, INDEX_1)), " ".join(map(repr, INDEX_2)),
        " ".join("{%s}" % " ".join(map(repr, row)) for row in VALUES))
    script = "lappend auto_path %s\npackage require bicorner\n" % (ROOT / "tcl")
    for x1, x2 in points:
        script += "puts [format %%.12g [bicorner::table::lookup {%s} %r %r]]\n" % (table, x1, x2)
    out = subprocess.run([tclsh], input=script, capture_output=True, text=True, check=True)
    return [float(v) for v in out.stdout.split()]


def test_lookup_matches_scipy_linear():
    rgi = RegularGridInterpolator((INDEX_1, INDEX_2), np.array(VALUES), method="linear",
                                  bounds_error=False, fill_value=None)
    want = rgi(np.array(POINTS, dtype=float))
    got = tcl_lookup(POINTS)
    assert len(got) == len(POINTS)
    np.testing.assert_allclose(got, want, rtol=1e-10, atol=1e-12)


def test_swapped_axes_differ():
    rgi = RegularGridInterpolator((INDEX_1, INDEX_2), np.array(VALUES), method="linear")
    a, b = tcl_lookup([(1.25, 1.75), (1.75, 1.25)])
    assert abs(a - rgi([(1.25, 1.75)])[0]) < 1e-10
    assert abs(a - b) > 1.0
