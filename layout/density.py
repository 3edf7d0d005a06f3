"""DC current density of the drawn core's main current paths against the kit's limits.

Usage: density.py CORE.gds PATHS.txt
"""
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# GDS layers of the kit's layer map, and the DCCURRENTDENSITY AVERAGE of the kit's
# technology LEF: mA per um of width for metals, mA per cut for vias
METALS = {
    "Metal1": ((8, 0), 1.0),
    "Metal2": ((10, 0), 2.0),
    "Metal3": ((30, 0), 2.0),
    "Metal4": ((50, 0), 2.0),
    "Metal5": ((67, 0), 2.0),
    "TopMetal1": ((126, 0), 15.0),
    "TopMetal2": ((134, 0), 16.0),
}
VIAS = {
    "Via1": ((19, 0), 0.4),
    "Via2": ((29, 0), 0.4),
    "Via3": ((49, 0), 0.4),
    "Via4": ((66, 0), 0.4),
    "TopVia1": ((125, 0), 1.4),
    "TopVia2": ((133, 0), 10.0),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
LABEL_DATATYPE = 25


class TableError(ValueError):
    pass


@dataclass
class Section:
    kind: str
    line: int
    parts: list


@dataclass
class CurrentPath:
    name: str
    net: str
    current_ma: float
    line: int
    source: str = ""
    sections: list = field(default_factory=list)


@dataclass
class Result:
    path: CurrentPath
    section: Section
    capacity_ma: float
    detail: str

    @property
    def margin(self):
        return self.capacity_ma / self.path.current_ma


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise TableError(f"line {line}: {text!r} is not a number") from None


def parse_parts(kind, words, line):
    known = METALS if kind == "cut" else VIAS
    if not words or len(words) % 5:
        raise TableError(f"line {line}: {kind} takes groups of a layer and four coordinates")
    parts = []
    for start in range(0, len(words), 5):
        layer = words[start]
        if layer not in known:
            raise TableError(f"line {line}: {layer!r} is not a {'metal' if kind == 'cut' else 'via'} layer")
        x1, y1, x2, y2 = (number(word, line) for word in words[start + 1:start + 5])
        if kind == "cut" and x1 != x2 and y1 != y2:
            raise TableError(f"line {line}: cut line on {layer} is neither horizontal nor vertical")
        if (x1, y1) == (x2, y2) or (kind == "via" and (x1 == x2 or y1 == y2)):
            raise TableError(f"line {line}: {kind} on {layer} has no extent")
        parts.append((layer, x1, y1, x2, y2))
    if kind == "via" and len({part[0] for part in parts}) > 1:
        raise TableError(f"line {line}: a via line takes one via layer, its cuts are in parallel")
    return parts


def read_table(text):
    paths = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword, rest = words[0], words[1:]
        if keyword == "path":
            if len(rest) != 3:
                raise TableError(f"line {line_number}: path takes a name, a net and a current in mA")
            current = number(rest[2], line_number)
            if current <= 0:
                raise TableError(f"line {line_number}: current of {rest[0]} must be positive")
            if any(path.name == rest[0] for path in paths):
                raise TableError(f"line {line_number}: path {rest[0]} is listed twice")
            paths.append(CurrentPath(rest[0], rest[1], current, line_number))
        elif not paths:
            raise TableError(f"line {line_number}: {keyword} before the first path")
        elif keyword == "source":
            if not rest:
                raise TableError(f"line {line_number}: source is empty")
            paths[-1].source = raw.split(None, 1)[1].strip()
        elif keyword in ("cut", "via"):
            paths[-1].sections.append(Section(keyword, line_number, parse_parts(keyword, rest, line_number)))
        else:
            raise TableError(f"line {line_number}: unknown keyword {keyword!r}")
    if not paths:
        raise TableError("the table lists no path")
    for path in paths:
        if not path.sections:
            raise TableError(f"line {path.line}: path {path.name} has no cut or via")
        if not path.source:
            raise TableError(f"line {path.line}: path {path.name} gives no source for its current")
    return paths


class Core:
    def __init__(self, gds):
        if not Path(gds).is_file():
            raise FileNotFoundError(f"{gds}: no such GDS")
        self.layout = db.Layout()
        self.layout.read(str(gds))
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{gds}: {len(tops)} top cells, expected one")
        self.top = tops[0]
        self.top.flatten(True)
        self.dbu = self.layout.dbu

        layers = {**{name: spec for name, (spec, _) in METALS.items()},
                  **{name: spec for name, (spec, _) in VIAS.items()}}
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.regions = {}
        self.merged = {}
        for name in STACK:
            index = self.layout.layer(*layers[name])
            self.regions[name] = self.l2n.make_layer(index, name)
            self.merged[name] = db.Region(self.top.begin_shapes_rec(index)).merged()
            self.l2n.connect(self.regions[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.regions[lower], self.regions[upper])
        for name in METALS:
            index = self.layout.find_layer(METALS[name][0][0], LABEL_DATATYPE)
            if index is not None:
                labels = self.l2n.make_text_layer(index, name + "_label")
                self.l2n.connect(self.regions[name], labels)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.top.name)

    def require(self, layer):
        if self.merged[layer].is_empty():
            spec = (METALS.get(layer) or VIAS[layer])[0]
            raise ValueError(f"layer {layer} ({spec[0]}/{spec[1]}) is missing in the GDS")

    def probe(self, layer, x, y):
        return self.l2n.probe_net(self.regions[layer], db.DPoint(x, y))

    def net(self, spec):
        # a label name, or LAYER:x,y for a net without one
        if ":" in spec:
            layer, _, point = spec.partition(":")
            if layer not in METALS:
                raise TableError(f"net {spec}: {layer!r} is not a metal layer")
            try:
                x, y = (float(value) for value in point.split(","))
            except ValueError:
                raise TableError(f"net {spec}: expected LAYER:x,y") from None
            self.require(layer)
            net = self.probe(layer, x, y)
            if net is None:
                raise ValueError(f"net {spec}: no {layer} at that point")
            return net
        nets = [net for net in self.circuit.each_net() if spec in net.name.split(",")]
        if len(nets) != 1:
            raise ValueError(f"net {spec}: {len(nets)} nets carry that label, expected one")
        return nets[0]

    def crossing(self, layer, x1, y1, x2, y2):
        """Pieces of a cut line inside the layer, as (length in um, x, y of the middle)."""
        line = db.DEdge(x1, y1, x2, y2).to_itype(self.dbu)
        pieces = []
        for edge in db.Edges([line]).inside_part(self.merged[layer]).each():
            middle = edge.to_dtype(self.dbu)
            pieces.append((middle.length(), (middle.p1.x + middle.p2.x) / 2, (middle.p1.y + middle.p2.y) / 2))
        return pieces

    # a cut counts where its centre lies in the box
    def cuts(self, layer, x1, y1, x2, y2):
        box = db.DBox(x1, y1, x2, y2).to_itype(self.dbu)
        return [cut.bbox().center() for cut in self.merged[layer].each() if box.contains(cut.bbox().center())]


def check_section(core, path, section, own):
    capacity = 0.0
    details = []
    errors = []
    for layer, x1, y1, x2, y2 in section.parts:
        core.require(layer)
        if section.kind == "cut":
            width = 0.0
            for length, x, y in core.crossing(layer, x1, y1, x2, y2):
                net = core.probe(layer, x, y)
                if net is None or net.cluster_id != own.cluster_id:
                    name = net.name if net is not None else "no net"
                    errors.append(f"{path.name}: cut on {layer} at line {section.line} crosses "
                                  f"{length:.2f} um of another net ({name}) at {x:.2f} {y:.2f}")
                    continue
                width += length
            for x, y in ((x1, y1), (x2, y2)):
                net = core.probe(layer, x, y)
                if net is not None and net.cluster_id == own.cluster_id:
                    errors.append(f"{path.name}: cut on {layer} at line {section.line} ends inside "
                                  f"the conductor at {x:g} {y:g}")
            if width == 0:
                errors.append(f"{path.name}: cut on {layer} at line {section.line} crosses no {layer} of the path")
            capacity += width * METALS[layer][1]
            details.append(f"{layer} {width:.2f} um")
        else:
            count = 0
            for centre in core.cuts(layer, x1, y1, x2, y2):
                net = core.l2n.probe_net(core.regions[layer], centre)
                if net is None or net.cluster_id != own.cluster_id:
                    name = net.name if net is not None else "no net"
                    point = centre.to_dtype(core.dbu)
                    errors.append(f"{path.name}: via box on {layer} at line {section.line} holds a cut "
                                  f"of another net ({name}) at {point.x:.2f} {point.y:.2f}")
                    continue
                count += 1
            if count == 0:
                errors.append(f"{path.name}: via box on {layer} at line {section.line} holds no cut of the path")
            capacity += count * VIAS[layer][1]
            details.append(f"{layer} {count} cuts")
    return Result(path, section, capacity, ", ".join(details)), errors


def check(gds, table):
    """Results of every section, and the errors that stop the check."""
    paths = read_table(Path(table).read_text())
    core = Core(gds)
    results = []
    errors = []
    for path in paths:
        own = core.net(path.net)
        for section in path.sections:
            result, found = check_section(core, path, section, own)
            results.append(result)
            errors += found
    return results, errors


def worst(results):
    return min(results, key=lambda result: result.margin)


def report(results):
    lines = [f"{'path':<24} {'mA':>6} {'allows':>7} {'margin':>7}  narrowest"]
    names = list(dict.fromkeys(result.path.name for result in results))
    for name in names:
        narrowest = worst([result for result in results if result.path.name == name])
        lines.append(f"{name:<24} {narrowest.path.current_ma:6.2f} {narrowest.capacity_ma:7.2f} "
                     f"{narrowest.margin:7.2f}  {narrowest.section.kind} line {narrowest.section.line}: "
                     f"{narrowest.detail}")
    tightest = worst(results)
    lines.append(f"tightest: {tightest.path.name}, margin {tightest.margin:.2f} "
                 f"({tightest.section.kind} at line {tightest.section.line})")
    return lines


def violations(results):
    return [f"violation: {result.path.name} carries {result.path.current_ma:.2f} mA, its "
            f"{result.section.kind} at line {result.section.line} ({result.detail}) allows "
            f"{result.capacity_ma:.2f} mA" for result in results if result.margin < 1]


PENDING_PREFIX = "current_density_"


def pending_paths(text):
    """Path names of the pending list's current_density_PATH rows."""
    names = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(PENDING_PREFIX):
            names.add(words[0][len(PENDING_PREFIX):])
    return names


def judge(results, listed):
    """Lines for misses that are listed (open), misses that are not (failed), and listed
    paths that now hold (stale rows, which fail too)."""
    missed = {result.path.name for result in results if result.margin < 1}
    known = {result.path.name for result in results}
    opened = [line for line in violations(results) if line.split()[1] in listed]
    failed = [line for line in violations(results) if line.split()[1] not in listed]
    failed += [f"stale pending row: {PENDING_PREFIX}{name} holds now, remove the row" for name in sorted(listed - missed) if name in known]
    failed += [f"pending row {PENDING_PREFIX}{name} names no path of the table" for name in sorted(listed - known)]
    return opened, failed


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: density.py CORE.gds PATHS.txt [PENDING]", file=sys.stderr)
        return 2
    try:
        results, errors = check(argv[1], argv[2])
        listed = set()
        if len(argv) == 4:
            with open(argv[3]) as handle:
                listed = pending_paths(handle.read())
    except (OSError, ValueError, RuntimeError) as error:
        print(f"density: {error}", file=sys.stderr)
        return 1
    if errors:
        for error in errors:
            print(f"error: {error}")
        return 1
    print("\n".join(report(results)))
    opened, failed = judge(results, listed)
    for line in opened:
        print(f"open (pending): {line}")
    if failed:
        print("\n".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
