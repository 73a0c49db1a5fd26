"""Independent check of tcl/method/doe.tcl with numpy: the Plackett-Burman designs are
balanced and orthogonal (D'D = N I, column sums 0), every non-centre point of the
central composite design lies at radius z, and the factorial part's model matrix of
mains and two-factor products has orthogonal columns.
Run with: python3 -m pytest tests/independent/test_doe.py"""
import itertools
import pathlib
import shutil
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
PB_KS = [2, 3, 5, 7, 11, 19, 23]
CCD_KS = range(2, 9)
Z = 3.0


def run_tcl(body):
    """Returns the lines that BODY prints in tclsh with the bicorner package loaded."""
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh not found: the check cannot run"
    script = "lappend auto_path %s\npackage require bicorner\n%s" % (ROOT / "tcl", body)
    out = subprocess.run([tclsh], input=script, capture_output=True, text=True, check=True)
    return out.stdout.splitlines()


def tcl_points(command):
    """Returns the design that the Tcl COMMAND returns, one point a row."""
    lines = run_tcl("foreach p [%s] {puts [join $p { }]}\n" % command)
    assert lines, "no points from %s" % command
    return np.array([[float(v) for v in line.split()] for line in lines])


def model_matrix(rows):
    """Returns the columns of the k mains and the k(k-1)/2 two-factor products."""
    k = rows.shape[1]
    columns = [rows[:, a] for a in range(k)]
    columns += [rows[:, a] * rows[:, b] for a, b in itertools.combinations(range(k), 2)]
    return np.column_stack(columns)


def test_pb_balanced_and_orthogonal():
    for k in PB_KS:
        d = tcl_points("bicorner::doe::pb_design %d" % k)
        n = -(-(k + 1) // 4) * 4
        assert d.shape == (n, k), k
        assert set(np.unique(d)) <= {-1.0, 1.0}, k
        np.testing.assert_array_equal(d.sum(axis=0), np.zeros(k), err_msg="k=%d" % k)
        np.testing.assert_array_equal(d.T @ d, n * np.eye(k), err_msg="k=%d" % k)


def test_main_effects_match_least_squares():
    # on an orthogonal two-level design a main effect is twice the fitted slope
    rng = np.random.default_rng(5)
    k = 11
    d = tcl_points("bicorner::doe::pb_design %d" % k)
    ys = 2.0 + d @ rng.normal(size=k) + 0.1 * rng.normal(size=len(d))
    lines = run_tcl("puts [bicorner::doe::main_effects [bicorner::doe::pb_design %d] {%s}]\n"
                    % (k, " ".join(repr(float(y)) for y in ys)))
    effects = np.array([float(v) for v in lines[0].split()])
    coef, *_ = np.linalg.lstsq(np.column_stack([np.ones(len(d)), d]), ys, rcond=None)
    np.testing.assert_allclose(effects, 2 * coef[1:], rtol=1e-10, atol=1e-12)


def test_ccd_radius_and_resolution():
    for k in CCD_KS:
        points = tcl_points("bicorner::doe::ccd %d %r" % (k, Z))
        runs = 2 ** k if k <= 4 else 2 ** (k - 1) if k <= 7 else 2 ** (k - 2)
        assert points.shape == (runs + 2 * k + 1, k), k
        np.testing.assert_array_equal(points[-1], np.zeros(k))
        np.testing.assert_allclose(np.linalg.norm(points[:-1], axis=1), Z, rtol=0, atol=1e-12,
                                   err_msg="k=%d" % k)

        factorial = points[:runs] * np.sqrt(k) / Z
        np.testing.assert_allclose(np.abs(factorial), 1.0, atol=1e-12, err_msg="k=%d" % k)
        m = model_matrix(np.round(factorial))
        np.testing.assert_array_equal(m.T @ m, runs * np.eye(m.shape[1]), err_msg="k=%d" % k)

        axial = points[runs:-1]
        np.testing.assert_allclose(np.abs(axial).sum(axis=1), Z, atol=1e-12)
        np.testing.assert_array_equal(np.count_nonzero(axial, axis=1), np.ones(2 * k))


def test_model_matrix_check_finds_aliases():
    # a half fraction with E = ABC has AB = CE: the check must see it
    base = np.array(list(itertools.product([-1.0, 1.0], repeat=4)))
    rows = np.column_stack([base, base[:, 0] * base[:, 1] * base[:, 2]])
    m = model_matrix(rows)
    assert not np.array_equal(m.T @ m, len(rows) * np.eye(m.shape[1]))
