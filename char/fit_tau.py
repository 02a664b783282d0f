import argparse
import math
import re
import sys

import numpy

GRID = [10.0 ** (-15 + step / 3) for step in range(7)]
NORMAL = 1e-9
MATCH = 1e-6
RESIDUAL_LIMIT = 3.0
APART_LIMIT = 10.0
EDGES = ("rise", "fall")
SIDES = ("early", "late")
HEADER = re.compile(r"# cell (\S+) corner (\S+) edge (rise|fall)")


class SweepError(Exception):
    pass


def number(where, text):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise SweepError(f"{where}: {text!r} is not a positive finite number")
    return value


def grid_step(delta):
    if abs(delta / NORMAL - 1) <= MATCH:
        return "normal"
    for step, point in enumerate(GRID):
        if abs(delta / point - 1) <= MATCH:
            return step
    return None


def read_sweep(path, sides):
    try:
        with open(path, encoding="ascii") as channel:
            lines = channel.read().splitlines()
    except OSError as error:
        raise SweepError(f"{path}: cannot read: {error.strerror}")
    except UnicodeDecodeError:
        raise SweepError(f"{path}: not ASCII text")
    header = HEADER.fullmatch(lines[0]) if lines else None
    if not header:
        raise SweepError(f"{path}: the first line is not '# cell NAME corner NAME edge rise|fall'")
    cell, corner, edge = header.groups()

    # points by side and grid step
    points = {side: {} for side in sides}
    for line_number, line in enumerate(lines[1:], 2):
        where = f"{path}: line {line_number}"
        fields = line.split()
        if len(fields) != 3 or fields[0] not in SIDES:
            raise SweepError(f"{where}: {line!r} is not 'early|late DELTA TCQ'")
        side = fields[0]
        delta = number(where, fields[1])
        tcq = number(where, fields[2])
        if side not in sides:
            raise SweepError(f"{where}: the {side} side was not asked for")
        step = grid_step(delta)
        if step is None:
            raise SweepError(f"{where}: delta {fields[1]} s is neither on the grid "
                             f"from 1e-15 to 1e-13 s nor the 1e-09 s normal point")
        if step in points[side]:
            raise SweepError(f"{where}: {side} delta {fields[1]} s is repeated")
        points[side][step] = (delta, tcq)

    # every asked side complete
    for side in sides:
        if not points[side]:
            raise SweepError(f"{path}: the {side} side was asked for but has no point")
        for step in [*range(len(GRID)), "normal"]:
            if step not in points[side]:
                delta = NORMAL if step == "normal" else GRID[step]
                raise SweepError(f"{path}: the {side} side has no point at delta {delta:.6g} s")
    return cell, corner, edge, points


def limit(misses, text):
    if misses is None:
        raise SweepError(text)
    misses.append(text)


def fit_side(where, points, misses):
    deltas, tcqs = numpy.array([points[step] for step in range(len(GRID))]).T
    negative_log_delta = -numpy.log(deltas)
    tau, intercept = numpy.polyfit(negative_log_delta, tcqs, 1)
    if tau <= 0:
        raise SweepError(f"{where}: the fitted tau {tau:.6g} s is not positive")
    residual = 100 * numpy.max(numpy.abs(tcqs - (intercept + tau * negative_log_delta))) / tau
    if residual >= RESIDUAL_LIMIT:
        limit(misses, f"{where}: worst residual {residual:.3f} % of tau {tau:.6g} s, "
                      f"not below {RESIDUAL_LIMIT:g} %")
    normal = points["normal"][1]
    window = math.exp((intercept - normal) / tau)
    return {"tau": float(tau), "window": window, "residual": float(residual), "normal": normal}


def fit(paths, sides, misses=None):
    edges = {}
    source = None
    for path in paths:
        cell, corner, edge, points = read_sweep(path, sides)
        if source is None:
            source = (path, cell, corner)
        elif source[1:] != (cell, corner):
            raise SweepError(f"{path}: cell {cell} corner {corner}, "
                             f"but {source[0]} has cell {source[1]} corner {source[2]}")
        if edge in edges:
            raise SweepError(f"{path}: edge {edge} is also in {edges[edge]['path']}")
        fits = {side: fit_side(f"{path}: edge {edge}, {side} side", points[side], misses) for side in sides}
        taus = [fits[side]["tau"] for side in sides]
        apart = 100 * (max(taus) - min(taus)) / min(taus)
        if apart >= APART_LIMIT:
            limit(misses, f"{path}: edge {edge}: early tau {taus[0]:.6g} s and late tau "
                          f"{taus[1]:.6g} s are {apart:.3f} % apart, not within {APART_LIMIT:g} %")
        edges[edge] = {"path": path, "fits": fits, "apart": apart, "tau": sum(taus) / len(taus)}
    refer(edges)
    return edges


# Each side's window refers to its own normal delay, and the two sides of
# an edge drive the output opposite ways, so every side is moved to the
# largest normal delay of the sides fitted before the sums and the edge
# are taken.
def refer(edges):
    fits = [fit for edge in edges.values() for fit in edge["fits"].values()]
    delay = max(fit["normal"] for fit in fits)
    for edge in edges.values():
        for fit in edge["fits"].values():
            fit["referred"] = fit["window"] * math.exp(-(delay - fit["normal"]) / fit["tau"])
        edge["window"] = sum(fit["referred"] for fit in edge["fits"].values())
        edge["delay"] = delay


def report(edges, sides):
    lines = []
    names = [edge for edge in EDGES if edge in edges]
    for edge in names:
        for side in sides:
            side_fit = edges[edge]["fits"][side]
            lines += [(f"tau_{edge}_{side}", side_fit["tau"]),
                      (f"window_{edge}_{side}", side_fit["window"]),
                      (f"residual_{edge}_{side}_percent", side_fit["residual"]),
                      (f"normal_{edge}_{side}", side_fit["normal"]),
                      (f"window_{edge}_{side}_referred", side_fit["referred"])]
        lines += [(f"tau_{edge}", edges[edge]["tau"]), (f"window_{edge}", edges[edge]["window"])]
        if len(sides) == 2:
            lines.append((f"apart_{edge}_percent", edges[edge]["apart"]))

    # ties go to the rising edge
    tau_edge = max(names, key=lambda edge: edges[edge]["tau"])
    window_edge = max(names, key=lambda edge: edges[edge]["window"])
    lines += [("tau", edges[tau_edge]["tau"]), ("window", edges[window_edge]["window"]),
              ("delay", edges[window_edge]["delay"])]
    text = [f"{name} = {value:.17g}" for name, value in lines]
    return text + [f"tau_edge = {tau_edge}", f"window_edge = {window_edge}"]


def main():
    parser = argparse.ArgumentParser(
        prog="fit_tau", description="Fit tau and Tw of a flip-flop from its metastability sweeps.")
    parser.add_argument("--side", choices=("both", "early", "late"), default="both")
    parser.add_argument("--list-misses", action="store_true",
                        help="print a limit that fails as a miss line and go on, for reports")
    parser.add_argument("sweeps", nargs="+", metavar="SWEEP", help="one sweep file per data edge")
    arguments = parser.parse_args()
    sides = SIDES if arguments.side == "both" else (arguments.side,)
    misses = [] if arguments.list_misses else None
    try:
        edges = fit(arguments.sweeps, sides, misses)
    except SweepError as error:
        print(f"fit_tau: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(edges, sides) + [f"miss = {miss}" for miss in misses or []]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
