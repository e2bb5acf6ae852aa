import math
import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .record import InputError

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "nSD.block": (7, 21), "NWell": (31, 0), "PWell.block": (46, 21), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
CONDUCTORS = ("tie", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
              "TopMetal1", "TopVia2", "TopMetal2")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
TEXT_TYPES = (25, 2)

TIE_NET = "vee"
LATCHUP_UM = 20.0
# The tie's reach is the Minkowski sum with a polygon that circumscribes the 20 um circle, so a point of N+ Activ
# beyond it is certainly too far. With 256 sides it overreaches the circle by at most 1.5 nm, under the 5 nm grid.
CIRCLE_SIDES = 256


class RuleError(InputError):
    pass


class Broken(RuntimeError):
    pass


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


WIDE_RULES = (
    WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *(WideRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24) for level in range(2, 6)),
    *(WideRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6) for level in range(2, 6)),
    WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)


@dataclass(frozen=True)
class Violation:
    rule: str
    x_um: float
    y_um: float
    measured_um: float
    text: str


@dataclass
class Result:
    cell: str
    violations: list
    n_activ: int
    ties: int
    uncounted: int
    farthest_um: float
    farthest_at: tuple
    wide_checked: dict


def read(gds, cell):
    path = Path(gds)
    if not path.is_file():
        raise RuleError(f"the layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"the layout {path} cannot be read: {str(error).splitlines()[0]}") from None
    tops = [one.name for one in layout.top_cells()]
    if tops != [cell]:
        raise RuleError(f"the layout {path} has the top cells {', '.join(tops) or 'none'}, not {cell} alone")
    return layout, layout.cell(cell)


def shapes(layout, top):
    found = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        found[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    if all(region.is_empty() for region in found.values()):
        raise RuleError(f"the layout of {top.name} holds no shape on any layer that the rules read")
    return found


def labels(layout, top, net):
    found = {}
    for metal in METALS:
        number = LAYERS[metal][0]
        texts = db.Texts()
        for datatype in TEXT_TYPES:
            index = layout.find_layer(number, datatype)
            if index is not None:
                texts += db.Texts(top.begin_shapes_rec(index))
        found[metal] = texts.with_text(net, False)
    return found


def substrate(found):
    well = found["NWell"] + found["PWell.block"]
    n_activ = (found["Activ"] - found["pSD"] - found["nSD.block"] - well).merged()
    taps = (found["Activ"] & found["pSD"]) - well
    return n_activ, taps.merged()


def net_of(found, start):
    """The pieces of every conductor joined to the metal under the start labels, grown one layer at a time."""
    pieces = dict(found)
    held = {name: db.Region() for name in CONDUCTORS}
    for metal, texts in start.items():
        held[metal] = pieces[metal].interacting(texts)
    changed = True
    while changed:
        changed = False
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            for source, target in ((lower, upper), (upper, lower)):
                grown = (held[target] + pieces[target].interacting(held[source])).merged()
                if grown.count() != held[target].count():
                    held[target], changed = grown, True
    return held


def circle(radius):
    outer = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = [db.Point(round(outer * math.cos(2 * math.pi * (index + 0.5) / CIRCLE_SIDES)),
                       round(outer * math.sin(2 * math.pi * (index + 0.5) / CIRCLE_SIDES))) for index in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def segment_distance(point, edge):
    (x, y), (ax, ay), (bx, by) = point, (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    share = 0.0 if length == 0 else max(0.0, min(1.0, ((x - ax) * dx + (y - ay) * dy) / length))
    return math.hypot(x - ax - share * dx, y - ay - share * dy)


def distance(point, polygons, edges):
    if any(polygon.inside(db.Point(*point)) for polygon in polygons):
        return 0.0
    return min(segment_distance(point, edge) for edge in edges)


def latchup(found, start, dbu):
    n_activ, taps = substrate(found)
    found = dict(found, tie=taps.interacting(found["Cont"]))
    ties = net_of(found, start)["tie"]
    result = {"n_activ": n_activ.count(), "ties": ties.count(), "uncounted": taps.count() - ties.count(), "violations": [],
              "farthest_um": 0.0, "farthest_at": None}
    if n_activ.is_empty():
        return result
    if ties.is_empty():
        box = n_activ.bbox()
        result["violations"].append(Violation("LU.b", box.center().x * dbu, box.center().y * dbu, math.inf,
                                              f"LU.b: {n_activ.count()} pieces of N+ Activ and no contacted pSD tie on {TIE_NET}"))
        result["farthest_um"] = math.inf
        return result

    limit = LATCHUP_UM / dbu
    reach = db.Region()
    for piece in ties.decompose_convex_to_region().each():
        reach += db.Region(piece).minkowski_sum(circle(limit))
    beyond = (n_activ - reach.merged()).merged()
    polygons, edges = list(ties.each()), list(ties.edges().each())

    def farthest(region):
        points = [(point.x, point.y) for polygon in region.each() for point in polygon.each_point_hull()]
        return max(((distance(point, polygons, edges), point) for point in points), key=lambda pair: (pair[0], -pair[1][0], -pair[1][1]))

    far, at = farthest(n_activ)
    result["farthest_um"], result["farthest_at"] = far * dbu, (at[0] * dbu, at[1] * dbu)
    for polygon in beyond.each():
        far, at = farthest(db.Region(polygon))
        result["violations"].append(Violation(
            "LU.b", at[0] * dbu, at[1] * dbu, far * dbu,
            f"LU.b: N+ Activ at ({at[0] * dbu:.3f}, {at[1] * dbu:.3f}) um lies {far * dbu:.3f} um from the nearest contacted pSD tie on {TIE_NET}, over {LATCHUP_UM:g} um"))
    return result


def run_length(pair):
    first, second = pair.first, pair.second
    dx, dy = first.p2.x - first.p1.x, first.p2.y - first.p1.y
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    along = [((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length for point in (second.p1, second.p2)]
    return max(0.0, min(length, max(along)) - max(0.0, min(along)))


def wide_lines(found, dbu):
    violations, checked = [], {}
    for rule in WIDE_RULES:
        metal = found[rule.layer]
        half = round(rule.width_um / dbu / 2)
        wide = metal.sized(-half).sized(half)
        checked[rule.name] = wide.count()
        if wide.is_empty():
            continue
        space, run = round(rule.space_um / dbu), round(rule.run_um / dbu)
        # Without shielding, since a wide line shields itself: with it, two wide lines that face each other gave nothing.
        pairs = metal.separation_check(wide, space, False, db.Region.Euclidian, None, run + 1, None, False)
        seen = set()
        for pair in pairs.each():
            # two wide lines give each violation twice, once from either side
            key = tuple(sorted(tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)))) for edge in (pair.first, pair.second)))
            if key in seen:
                continue
            seen.add(key)
            middle = pair.bbox().center()
            gap, along = pair.distance() * dbu, run_length(pair) * dbu
            violations.append(Violation(
                rule.name, middle.x * dbu, middle.y * dbu, gap,
                f"{rule.name}: {gap:.3f} um at ({middle.x * dbu:.3f}, {middle.y * dbu:.3f}) um beside {rule.layer} wider than "
                f"{rule.width_um:g} um over a run of {along:.3f} um, where {rule.space_um:g} um is needed"))
    return violations, checked


def check(cell, gds):
    layout, top = read(gds, cell)
    dbu = layout.dbu
    found = shapes(layout, top)
    start = labels(layout, top, TIE_NET)
    if not any(texts.count() for texts in start.values()):
        raise RuleError(f"the layout of {cell} labels no net {TIE_NET} on metal, so its substrate ties cannot be found")
    held = latchup(found, start, dbu)
    wide, checked = wide_lines(found, dbu)
    latch = sorted(held["violations"], key=lambda one: (-one.measured_um, one.x_um, one.y_um))
    spacing = sorted(wide, key=lambda one: (one.measured_um, one.rule, one.x_um, one.y_um))
    return Result(cell, latch + spacing, held["n_activ"], held["ties"], held["uncounted"], held["farthest_um"], held["farthest_at"], checked)


def report(result):
    lines = [one.text for one in result.violations]
    where = "" if result.farthest_at is None else f" at ({result.farthest_at[0]:.3f}, {result.farthest_at[1]:.3f}) um"
    lines.append(f"LU.b: {result.n_activ} pieces of N+ Activ, {result.ties} contacted pSD ties on {TIE_NET}, "
                 f"{result.uncounted} pSD Activ not counted, farthest corner {result.farthest_um:.3f} um{where}")
    lines.append("wide lines: " + ", ".join(f"{name} {count}" for name, count in result.wide_checked.items()) + " wide pieces")
    verdict = f"{len(result.violations)} violations" if result.violations else "passed"
    lines.append(f"{result.cell}: rules {verdict}")
    return "\n".join(lines) + "\n"


def main(cells, gds=None, folder="build/rules"):
    if gds and len(cells) > 1:
        raise RuleError("--gds names the layout of one cell")
    failed = []
    for cell in cells:
        result = check(cell, gds or f"build/gds/{cell}.gds")
        text = report(result)
        print(text, end="")
        os.makedirs(folder, exist_ok=True)
        partial = Path(folder) / f"{cell}.txt.partial"
        partial.write_text(text)
        os.replace(partial, Path(folder) / f"{cell}.txt")
        if result.violations:
            failed.append(f"{cell} breaks {', '.join(sorted({one.rule for one in result.violations}))}")
    if failed:
        raise Broken("; ".join(failed))
