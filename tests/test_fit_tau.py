import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "char" / "fit_tau.py"
EXAMPLE = ROOT / "tests" / "cases" / "fit" / "rise_tt.txt"
GRID = [10.0 ** (-15 + step / 3) for step in range(7)]
NORMAL = 0.45e-9


def points(side, tau, window, bump=0.0, normal=NORMAL):
    lines = []
    for step, delta in enumerate(GRID):
        tcq = normal + tau * math.log(window / delta) + (bump if step == 3 else 0.0)
        lines.append(f"{side} {delta:.17g} {tcq:.17g}")
    return lines + [f"{side} 1e-09 {normal:.17g}"]


BOTH = points("early", 25e-12, 8e-12) + points("late", 26e-12, 12e-12)


def sweep(folder, edge, lines, name=None, corner="tt_025C_1v80"):
    path = folder / f"{name or edge}.txt"
    header = f"# cell SI_SYNC2R_X1 corner {corner} edge {edge}"
    path.write_text("\n".join([header, *lines]) + "\n")
    return path


def run(*arguments):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True)


def values(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: value if name.endswith("_edge") else float(value) for name, value in pairs}


def check(result, expected):
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, rel=1e-9, abs=0), name


def refused(result, path, fragment):
    assert (result.returncode, result.stdout) == (1, "")
    message = result.stderr.splitlines()
    assert len(message) == 1 and message[0].startswith(f"fit_tau: {path}"), result.stderr
    assert fragment in message[0]


# both sides

def test_both_sides(tmp_path):
    result = values(run(sweep(tmp_path, "rise", BOTH)))
    check(result, {
        "tau_rise_early": 25e-12, "window_rise_early": 8e-12, "normal_rise_early": NORMAL,
        "tau_rise_late": 26e-12, "window_rise_late": 12e-12, "normal_rise_late": NORMAL,
        "window_rise_early_referred": 8e-12, "window_rise_late_referred": 12e-12,
        "tau_rise": 25.5e-12, "window_rise": 20e-12, "apart_rise_percent": 4.0,
        "tau": 25.5e-12, "window": 20e-12, "delay": NORMAL,
    })
    assert result["residual_rise_early_percent"] < 1e-9
    assert (result["tau_edge"], result["window_edge"]) == ("rise", "rise")


def test_example():
    check(values(run(EXAMPLE)), {
        "tau_rise_early": 25e-12, "window_rise_early": 8e-12, "normal_rise_early": 0.45e-9,
        "tau_rise_late": 25e-12, "window_rise_late": 12e-12, "normal_rise_late": 0.46e-9,
    })


# one side

def test_early_side_only(tmp_path):
    result = values(run("--side", "early", sweep(tmp_path, "rise", points("early", 25e-12, 8e-12))))
    assert list(result) == [
        "tau_rise_early", "window_rise_early", "residual_rise_early_percent", "normal_rise_early",
        "window_rise_early_referred", "tau_rise", "window_rise", "tau", "window", "delay", "tau_edge",
        "window_edge",
    ]
    check(result, {"tau_rise": 25e-12, "window_rise": 8e-12, "tau": 25e-12, "window": 8e-12, "delay": NORMAL})


# residual limit

def test_residual_under_limit(tmp_path):
    lines = points("early", 25e-12, 8e-12, bump=0.0297 * 25e-12 * 7 / 6) + BOTH[8:]
    result = values(run(sweep(tmp_path, "rise", lines)))
    check(result, {"residual_rise_early_percent": 2.97, "tau_rise_early": 25e-12})


def test_residual_past_limit(tmp_path):
    lines = points("early", 25e-12, 8e-12, bump=0.0303 * 25e-12 * 7 / 6) + BOTH[8:]
    path = sweep(tmp_path, "rise", lines)
    refused(run(path), path, "worst residual 3.030 % of tau 2.5e-11 s")


def test_residual_listed_as_miss(tmp_path):
    lines = points("early", 25e-12, 8e-12, bump=0.0303 * 25e-12 * 7 / 6) + BOTH[8:]
    path = sweep(tmp_path, "rise", lines)
    result = run("--list-misses", path)
    misses = [line for line in result.stdout.splitlines() if line.startswith("miss = ")]
    assert result.returncode == 0, result.stderr
    assert misses == [f"miss = {path}: edge rise, early side: worst residual 3.030 % of tau 2.5e-11 s, not below 3 %"]


def test_garbled_sweep_fails_with_misses_listed(tmp_path):
    path = sweep(tmp_path, "rise", BOTH[:3] + ["early 1e-14 6.1e-10 x"] + BOTH[3:])
    refused(run("--list-misses", path), path, "is not 'early|late DELTA TCQ'")


# side agreement

@pytest.mark.parametrize("factor", [1.099, 1 / 1.099])
def test_sides_within_limit(tmp_path, factor):
    lines = points("early", 25e-12, 8e-12) + points("late", 25e-12 * factor, 12e-12)
    check(values(run(sweep(tmp_path, "rise", lines))), {"apart_rise_percent": 9.9})


@pytest.mark.parametrize("factor", [1.101, 1 / 1.101])
def test_sides_apart(tmp_path, factor):
    path = sweep(tmp_path, "rise", points("early", 25e-12, 8e-12) + points("late", 25e-12 * factor, 12e-12))
    refused(run(path), path, "are 10.100 % apart")


# refused sweeps

@pytest.mark.parametrize("side, lines, fragment", [
    ("both", BOTH[:3] + ["early 1e-14 6.1e-10 x"] + BOTH[3:], "is not 'early|late DELTA TCQ'"),
    ("both", BOTH + ["late 1e-14 nan"], "'nan' is not a positive finite number"),
    ("both", BOTH + ["late 0 4.6e-10"], "'0' is not a positive finite number"),
    ("both", BOTH[:15], "late side has no point at delta 1e-09 s"),
    ("both", BOTH[:2] + BOTH[3:], "early side has no point at delta 4.64159e-15 s"),
    ("both", BOTH + [BOTH[4]], "is repeated"),
    ("both", BOTH + ["early 2e-13 5.4e-10"], "delta 2e-13 s is neither on the grid"),
    ("both", BOTH[:8], "the late side was asked for but has no point"),
    ("early", BOTH, "the late side was not asked for"),
    ("early", points("early", -25e-12, 8e-12), "is not positive"),
], ids=["garbled", "nan", "zero", "no-normal", "no-grid-point", "repeated", "past-grid",
        "missing-side", "unasked-side", "falling"])
def test_refused(tmp_path, side, lines, fragment):
    path = sweep(tmp_path, "rise", lines)
    refused(run("--side", side, path), path, fragment)


def test_missing_file(tmp_path):
    refused(run(tmp_path / "absent.txt"), tmp_path / "absent.txt", "cannot read")


def test_garbled_header(tmp_path):
    path = sweep(tmp_path, "up", BOTH)
    refused(run(path), path, "the first line is not")


def test_edge_twice(tmp_path):
    first, second = sweep(tmp_path, "rise", BOTH), sweep(tmp_path, "rise", BOTH, name="again")
    refused(run(first, second), second, f"edge rise is also in {first}")


def test_corners_differ(tmp_path):
    rise, fall = sweep(tmp_path, "rise", BOTH), sweep(tmp_path, "fall", BOTH, corner="ss_n40C_1v60")
    refused(run(rise, fall), fall, "corner ss_n40C_1v60, but")


# larger of the edges

@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
@pytest.mark.parametrize("slow, wide", [("rise", "fall"), ("fall", "rise")])
def test_edges(tmp_path, order, slow, wide):
    shapes = {slow: (30e-12, 4e-12), wide: (20e-12, 9e-12)}
    paths = {edge: sweep(tmp_path, edge, points("early", tau, window) + points("late", tau, 2 * window))
             for edge, (tau, window) in shapes.items()}
    result = values(run(*(paths[edge] for edge in order)))
    check(result, {f"tau_{slow}": 30e-12, f"window_{slow}": 12e-12, f"tau_{wide}": 20e-12,
                   f"window_{wide}": 27e-12, "tau": 30e-12, "window": 27e-12})
    assert (result["tau_edge"], result["window_edge"]) == (slow, wide)


# sides referred to one delay

TAU = 36.5e-12
SHORT, LONG = 300e-12, 340e-12


@pytest.mark.parametrize("early, late", [(SHORT, LONG), (LONG, SHORT)], ids=["late-slower", "early-slower"])
def test_sides_referred_to_one_delay(tmp_path, early, late):
    rise = points("early", TAU, 10e-12, normal=early) + points("late", TAU, 10e-12, normal=late)
    fall = points("early", TAU, 7e-12, normal=LONG) + points("late", TAU, 7e-12, normal=LONG)
    result = values(run(sweep(tmp_path, "rise", rise), sweep(tmp_path, "fall", fall)))

    # 40 ps at 36.5 ps shrinks the faster side by exp(-40 / 36.5) = 0.3342
    shrunk = 10e-12 * math.exp(-40 / 36.5)
    faster = "early" if early < late else "late"
    check(result, {"delay": LONG, f"window_rise_{faster}": 10e-12, f"window_rise_{faster}_referred": shrunk,
                   "window_rise": 10e-12 + shrunk, "window_fall": 14e-12, "window": 14e-12})
    assert result["window_edge"] == "fall"


@pytest.mark.parametrize("slowest", ["rise early", "rise late", "fall early", "fall late"])
def test_delay_is_the_largest_of_four(tmp_path, slowest):
    paths = []
    for edge in ("rise", "fall"):
        lines = []
        for side in ("early", "late"):
            normal = LONG if slowest == f"{edge} {side}" else SHORT
            lines += points(side, TAU, 10e-12, normal=normal)
        paths.append(sweep(tmp_path, edge, lines))
    result = values(run(*paths))
    shrunk = 10e-12 * math.exp(-40 / 36.5)
    check(result, {"delay": LONG, "window": 10e-12 + shrunk})
    assert result["window_edge"] == slowest.split()[0]
