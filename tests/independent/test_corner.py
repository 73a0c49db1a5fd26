"""Independent check of tcl/method/corner.tcl: bicorner::corner::sphere_extreme against an
eigen-decomposition with the secular equation solved by scipy.optimize.brentq, and against
SLSQP from many starts (and a dense sampling of the circle for k = 2), on 200 seeded random
quadratics in 2 to 6 variables and on constructed hard cases.
Run with: python3 -m pytest tests/independent/test_corner.py"""
import pathlib
import shutil
import subprocess

import numpy as np
from scipy.optimize import brentq, minimize

ROOT = pathlib.Path(__file__).resolve().parents[2]
SEED = 20261220
STARTS = 8


def random_cases():
    """Returns 200 (a, b, B, z): a in 50 to 150 ps, b and B entries up to 5 and 2 ps,
    k from 2 to 6, z 3 or 4.5."""
    rng = np.random.default_rng(SEED)
    cases = []
    for _ in range(200):
        k = int(rng.integers(2, 7))
        a = rng.uniform(50, 150)
        b = rng.uniform(-5, 5, k)
        upper = rng.uniform(-2, 2, (k, k))
        B = (upper + upper.T) / 2
        z = float(rng.choice([3.0, 4.5]))
        cases.append((a, b, B, z))
    return cases


def hard_cases():
    """Returns 20 (a, b, B, z, sense) in which b has no component along the eigenvector of
    the extreme eigenvalue and the rest of the solution lies inside the sphere."""
    rng = np.random.default_rng(SEED + 1)
    cases = []
    for n in range(20):
        k = int(rng.integers(2, 7))
        sense = "min" if n % 2 == 0 else "max"
        V, _ = np.linalg.qr(rng.standard_normal((k, k)))
        d = np.sort(rng.uniform(-2, 2, k))
        d[1:] += 0.5 * np.arange(1, k)
        pole = 0 if sense == "min" else k - 1
        c = rng.uniform(0.1, 0.5, k)
        c[pole] = 0.0
        B = V @ np.diag(d) @ V.T
        B = (B + B.T) / 2
        cases.append((rng.uniform(50, 150), V @ c, B, 3.0, sense))
    return cases


def value(a, b, B, x):
    return a + b @ x + x @ B @ x


def tcl_extremes(cases, tmp_path):
    """Returns {(index, sense): (case, x, value, lambda)} from sphere_extreme run in tclsh;
    CASES holds (a, b, B, z, senses)."""
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh not found: the check cannot run"
    data = tmp_path / "surfaces.txt"
    lines = []
    for a, b, B, z, senses in cases:
        numbers = [z, len(b), a, *b, *B.ravel()]
        lines.append(" ".join(senses) + " " + " ".join(repr(float(v)) for v in numbers))
    data.write_text("\n".join(lines) + "\n")
    script = (
        "lappend auto_path {%s}\n"
        "package require bicorner\n"
        "set f [open {%s}]\n"
        "set index 0\n"
        "foreach line [split [string trim [read $f]] \\n] {\n"
        "    set senses [lrange $line 0 [expr {[lsearch -regexp $line {^[0-9.]}] - 1}]]\n"
        "    set line [lrange $line [llength $senses] end]\n"
        "    lassign $line z k a\n"
        "    set k [expr {int($k)}]\n"
        "    set b [lrange $line 3 [expr {2 + $k}]]\n"
        "    set B {}\n"
        "    for {set i 0} {$i < $k} {incr i} {\n"
        "        lappend B [lrange $line [expr {3 + $k + $i * $k}] [expr {2 + 2 * $k + $i * $k}]]\n"
        "    }\n"
        "    set fit [dict create k $k a $a b $b B $B]\n"
        "    foreach sense $senses {\n"
        "        set e [bicorner::corner::sphere_extreme $fit $z $sense]\n"
        "        puts [list $index $sense [dict get $e case] [dict get $e value]\\\n"
        "            [dict get $e lambda] {*}[dict get $e x]]\n"
        "    }\n"
        "    incr index\n"
        "}\n"
        "close $f\n"
    ) % (ROOT / "tcl", data)
    out = subprocess.run([tclsh], input=script, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    results = {}
    for line in out.stdout.strip().split("\n"):
        fields = line.split()
        results[(int(fields[0]), fields[1])] = (
            fields[2], np.array([float(v) for v in fields[5:]]), float(fields[3]), float(fields[4]))
    assert len(results) == sum(len(c[4]) for c in cases), out.stdout
    return results


def secular(a, b, B, z, sense):
    """Returns (x, value, lambda) of the extreme by numpy.linalg.eigh and brentq on the
    distance t from the pole, lambda = -e + s t."""
    s = 1.0 if sense == "min" else -1.0
    d, V = np.linalg.eigh(B)
    c = V.T @ b
    e = d[0] if sense == "min" else d[-1]
    g = np.maximum(s * (d - e), 0.0)

    def excess(t):
        return 0.5 * np.sqrt(np.sum((c / (g + t)) ** 2)) - z

    high = np.linalg.norm(b) / (2 * z)
    low = high
    while excess(low) <= 0:
        low /= 2
        assert low > 1e-300, "no bracket: a hard case"
    t = brentq(excess, low, high, xtol=1e-300, maxiter=500)
    x = V @ (-c / (2 * s * (g + t)))
    return x, value(a, b, B, x), s * t - e


def best_on_sphere(a, b, B, z, sense, rng):
    """Returns the best value that SLSQP finds on ||x|| = z from STARTS random starts, and for
    k = 2 over 200000 points of the circle."""
    s = 1.0 if sense == "min" else -1.0
    k = len(b)
    best = np.inf
    for _ in range(STARTS):
        x0 = rng.standard_normal(k)
        x0 *= z / np.linalg.norm(x0)
        r = minimize(lambda x: s * value(a, b, B, x), x0, method="SLSQP",
                     jac=lambda x: s * (b + 2 * B @ x),
                     constraints=[{"type": "eq", "fun": lambda x: x @ x - z * z,
                                   "jac": lambda x: 2 * x}],
                     options={"ftol": 1e-12, "maxiter": 200})
        x = r.x * z / np.linalg.norm(r.x)
        best = min(best, s * value(a, b, B, x))
    if k == 2:
        theta = np.linspace(0, 2 * np.pi, 200000, endpoint=False)
        points = z * np.stack([np.cos(theta), np.sin(theta)], axis=1)
        values = a + points @ b + np.einsum("ni,ij,nj->n", points, B, points)
        best = min(best, np.min(s * values))
    return s * best


def test_random_extremes_match_secular_and_search(tmp_path):
    cases = random_cases()
    results = tcl_extremes([(a, b, B, z, ("min", "max")) for a, b, B, z in cases], tmp_path)
    rng = np.random.default_rng(SEED + 2)
    for index, (a, b, B, z) in enumerate(cases):
        for sense in ("min", "max"):
            s = 1.0 if sense == "min" else -1.0
            case, x, v, lam = results[(index, sense)]
            wx, wv, wlam = secular(a, b, B, z, sense)
            scale = max(1.0, abs(wv))
            where = (index, sense, len(b), case)
            assert case == "normal", where
            assert abs(np.linalg.norm(x) - z) <= 1e-10 * z, where
            assert abs(v - wv) <= 1e-6 * scale, (where, v, wv)
            assert np.abs(x - wx).max() <= 1e-6 * z, (where, x, wx)
            assert abs(lam - wlam) <= 1e-6 * max(1.0, abs(wlam)), (where, lam, wlam)
            found = best_on_sphere(a, b, B, z, sense, rng)
            assert s * (found - v) >= -1e-6 * scale, (where, v, found)


def test_hard_cases_match_search(tmp_path):
    cases = hard_cases()
    results = tcl_extremes([(a, b, B, z, (sense,)) for a, b, B, z, sense in cases], tmp_path)
    rng = np.random.default_rng(SEED + 3)
    for index, (a, b, B, z, sense) in enumerate(cases):
        s = 1.0 if sense == "min" else -1.0
        case, x, v, lam = results[(index, sense)]
        d = np.linalg.eigvalsh(B)
        e = d[0] if sense == "min" else d[-1]
        where = (index, sense, len(b), case)
        assert case == "hard", where
        assert abs(np.linalg.norm(x) - z) <= 1e-10 * z, where
        assert abs(lam + e) <= 1e-9 * max(1.0, abs(e)), (where, lam, e)
        assert abs(v - value(a, b, B, x)) <= 1e-9 * abs(v), where
        found = best_on_sphere(a, b, B, z, sense, rng)
        assert abs(found - v) <= 1e-6 * max(1.0, abs(v)), (where, v, found)
