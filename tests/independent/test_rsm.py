"""Independent check of tcl/method/rsm.tcl: bicorner::rsm::fit against numpy.linalg.lstsq
on the same quadratic model matrix, on seeded noisy quadratic data for k = 2, 3, 4.
Run with: python3 -m pytest tests/independent/test_rsm.py"""
import pathlib
import shutil
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
SEED = 20261220


def model_row(x):
    """Returns 1, x_1 .. x_k, then x_i x_j for i <= j, as rsm::terms orders them."""
    k = len(x)
    return [1.0, *x] + [x[i] * x[j] for i in range(k) for j in range(i, k)]


def datasets():
    """Returns (k, points, ys) for k = 2, 3, 4: 20 to 40 standard normal points,
    a random quadratic in ps and Gaussian noise of 0.5 ps."""
    rng = np.random.default_rng(SEED)
    out = []
    for k in (2, 3, 4):
        n = int(rng.integers(20, 41))
        points = rng.standard_normal((n, k))
        a = rng.uniform(50, 150)
        b = rng.uniform(-5, 5, k)
        upper = rng.uniform(-2, 2, (k, k))
        B = (upper + upper.T) / 2
        ys = a + points @ b + np.einsum("ni,ij,nj->n", points, B, points)
        ys += rng.normal(0, 0.5, n)
        out.append((k, points, ys))
    return out


def tcl_fit(points, ys, tmp_path):
    """Returns rsm::fit's (a, b, B, residual_rms) on the data, run in tclsh."""
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh not found: the check cannot run"
    data = tmp_path / "points.txt"
    data.write_text("".join(" ".join(repr(float(v)) for v in (*x, y)) + "\n"
                            for x, y in zip(points, ys)))
    script = (
        "lappend auto_path {%s}\n"
        "package require bicorner\n"
        "set f [open {%s}]\n"
        "set points {}\nset ys {}\n"
        "foreach line [split [string trim [read $f]] \\n] {\n"
        "    lappend points [lrange $line 0 end-1]\n"
        "    lappend ys [lindex $line end]\n"
        "}\n"
        "close $f\n"
        "set fit [bicorner::rsm::fit $points $ys]\n"
        "puts [dict get $fit a]\n"
        "puts [dict get $fit b]\n"
        "puts [concat {*}[dict get $fit B]]\n"
        "puts [dict get $fit residual_rms]\n"
    ) % (ROOT / "tcl", data)
    out = subprocess.run([tclsh], input=script, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    lines = out.stdout.strip().split("\n")
    assert len(lines) == 4, out.stdout
    k = points.shape[1]
    a = float(lines[0])
    b = np.array([float(v) for v in lines[1].split()])
    B = np.array([float(v) for v in lines[2].split()]).reshape(k, k)
    return a, b, B, float(lines[3])


def numpy_fit(points, ys):
    """Returns (a, b, B, residual_rms) from numpy.linalg.lstsq on the model matrix."""
    k = points.shape[1]
    X = np.array([model_row(list(x)) for x in points])
    beta, _, rank, _ = np.linalg.lstsq(X, ys, rcond=None)
    assert rank == X.shape[1]
    a = beta[0]
    b = beta[1:k + 1]
    B = np.zeros((k, k))
    t = k + 1
    for i in range(k):
        for j in range(i, k):
            if i == j:
                B[i, i] = beta[t]
            else:
                B[i, j] = B[j, i] = beta[t] / 2
            t += 1
    rms = np.sqrt(np.mean((ys - X @ beta) ** 2))
    return a, b, B, rms


def test_fit_matches_lstsq(tmp_path):
    for k, points, ys in datasets():
        a, b, B, rms = tcl_fit(points, ys, tmp_path)
        wa, wb, wB, wrms = numpy_fit(points, ys)
        scale = max(abs(wa), np.abs(wb).max(), np.abs(wB).max())
        assert b.shape == (k,) and B.shape == (k, k)
        assert abs(a - wa) <= 1e-9 * scale, (k, a, wa)
        assert np.abs(b - wb).max() <= 1e-9 * scale, (k, b, wb)
        assert np.abs(B - wB).max() <= 1e-9 * scale, (k, B, wB)
        assert np.array_equal(B, B.T)
        assert abs(rms - wrms) <= 1e-9 * max(wrms, 1e-300), (k, rms, wrms)
        assert wrms > 0.1
