#!/usr/bin/env python3
# ----------------------------------------------------------------------
# symcheck.py   mirror symmetry check of sutrak cells
# ----------------------------------------------------------------------

import argparse
import os
import re
import sys
import traceback

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import reader                   # noqa: E402
from reader import Stop         # noqa: E402


# ----------------------------------------------------------------------
# Sections and crossing boxes
# ----------------------------------------------------------------------

class Section:
    def __init__(self, index, name, left, width, axis, mapping):
        self.index = index
        self.name = name
        self.left = left
        self.width = width
        self.axis = axis
        self.mapping = mapping

    def image(self, net):
        return self.mapping.get(net, net)

    def mirror(self):
        # Mirror at the x axis, then turn by 180 degrees: x to 2a - x
        return db.Trans(2, True, 2 * self.axis, 0)


class Crossing:
    """A box over every layer, or over the wire and cut layers it names."""

    def __init__(self, index, box, nets, layers=None):
        self.index = index
        self.box = box
        self.nets = nets
        self.layers = layers

    def covers(self, role):
        if self.layers is None:
            return True
        return role is not None and (role[1], role[2]) in self.layers

    def covered(self):
        if self.layers is None:
            return "every layer"
        return " and ".join(sorted(self.names))


def to_dbu(text, dbu, what):
    try:
        value = float(text)
    except ValueError:
        raise Stop(f"{what} '{text}' is not a number")
    units = round(value / dbu)
    if abs(units - value / dbu) > 1e-6:
        raise Stop(f"{what} {text} is off the {dbu} um database grid")
    return units


def numbered(properties, prefix):
    found = {}
    for key, value in properties.items():
        match = re.fullmatch(prefix + r"(\d+)", key)
        if match:
            found[int(match.group(1))] = value
    for index in range(len(found)):
        if index not in found:
            raise Stop(f"missing property {prefix}{index} (there are {len(found)} of {prefix}N)")
    return [found[index] for index in range(len(found))]


def read_sections(properties, dbu):
    values = numbered(properties, "sutrak_section_")
    if not values:
        raise Stop("missing property sutrak_section_0")
    sections = []
    for index, value in enumerate(values):
        key = f"sutrak_section_{index}"
        try:
            words = reader.tcl_words(value)
        except ValueError as error:
            raise Stop(f"property {key} is not a Tcl list: {error}")
        if len(words) % 2:
            raise Stop(f"property {key} is not a list of keys and values")
        entries = dict(zip(words[0::2], words[1::2]))
        for field in ("name", "left", "width", "axis", "map"):
            if field not in entries:
                raise Stop(f"property {key} lacks its {field}")
        try:
            pairs = reader.tcl_words(entries["map"])
        except ValueError as error:
            raise Stop(f"map of {key} is not a Tcl list: {error}")
        if len(pairs) % 2:
            raise Stop(f"map of {key} has an odd number of names")
        mapping = dict(zip(pairs[0::2], pairs[1::2]))
        sections.append(Section(index, entries["name"],
                                to_dbu(entries["left"], dbu, f"left of {key}"),
                                to_dbu(entries["width"], dbu, f"width of {key}"),
                                to_dbu(entries["axis"], dbu, f"axis of {key}"),
                                mapping))
    return sections


def read_layers(text, key):
    """Wire and cut layers a box names, as (kind, level) with their names."""
    try:
        names = reader.tcl_words(text)
    except ValueError as error:
        raise Stop(f"layers of {key} are not a Tcl list: {error}")
    if not names:
        raise Stop(f"property {key} names an empty list of layers")
    layers = set()
    for name in names:
        role = reader.MAGIC_LAYERS.get(name)
        if role is None or role[0] not in ("wire", "cut"):
            raise Stop(f"property {key} names layer {name}, which is no metal or via layer")
        layers.add(role)
    return layers, names


def read_crossings(properties, dbu):
    crossings = []
    for index, value in enumerate(numbered(properties, "sutrak_crossing_")):
        key = f"sutrak_crossing_{index}"
        try:
            words = reader.tcl_words(value)
            nets = reader.tcl_words(words[4]) if len(words) in (5, 6) else None
        except ValueError as error:
            raise Stop(f"property {key} is not a Tcl list: {error}")
        if nets is None:
            raise Stop(f"property {key} must hold four coordinates, a list of nets "
                       f"and, if it covers only some layers, their list")
        corners = [to_dbu(word, dbu, f"corner of {key}") for word in words[:4]]
        crossing = Crossing(index, db.Box(*corners), nets)
        if len(words) == 6:
            crossing.layers, crossing.names = read_layers(words[5], key)
        crossings.append(crossing)
    return crossings


# ----------------------------------------------------------------------
# Formatting
# ----------------------------------------------------------------------

class Units:
    def __init__(self, dbu):
        self.dbu = dbu

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def box(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)}; {self.um(box.right)}, {self.um(box.top)})"

    def point(self, x, y):
        return f"({self.um(x)}, {self.um(y)})"


# ----------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------

class Nets:
    """Connectivity over the metal levels, with nets named by labels."""

    def __init__(self, layout, top, roles, units, findings):
        self.layout = layout
        self.top = top
        self.roles = roles
        self.units = units
        self.findings = findings
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.conductors = {}
        self.flat = {}
        self.names = {}
        self.top_level = {}
        self.build()
        self.extract()
        self.name_nets()

    def indexes(self, kinds, level=None):
        return [index for index, role in self.roles.items()
                if role and role[1] in kinds and (level is None or role[2] == level)]

    def level_parts(self, level):
        parts = self.indexes(("wire",), level) + self.indexes(("cut",), level) + self.indexes(("cut",), level - 1)
        if level == 1:
            parts += self.indexes(("contact",))
        return parts

    def build(self):
        raw = {index: self.l2n.make_layer(index, f"layer{index}")
               for index in self.indexes(("wire", "cut", "contact"))}
        for level in reader.METALS:
            parts = self.level_parts(level)
            if not parts:
                continue
            region = raw[parts[0]]
            if len(parts) > 1:
                for index in parts[1:]:
                    region = region + raw[index]
                self.l2n.register(region, reader.METALS[level])
            self.conductors[level] = region
            self.l2n.connect(region)
            top_region = db.Region()
            for index in parts:
                top_region += db.Region(self.top.shapes(index))
            self.top_level[level] = top_region.merged()

        for index in self.indexes(("cut",)):
            level = self.roles[index][2]
            for side in (level, level + 1):
                if side in self.conductors:
                    self.l2n.connect(self.conductors[side], raw[index])

        for index in self.label_layers():
            level = self.roles[index][2]
            if level in self.conductors:
                texts = self.l2n.make_text_layer(index, f"text{index}")
                self.l2n.connect(self.conductors[level], texts)

    def label_layers(self):
        return self.indexes(("wire", "cut", "contact", "text"))

    def extract(self):
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.top.name)
        self.nets = list(self.circuit.each_net()) if self.circuit else []
        for net in self.nets:
            self.flat[net.cluster_id] = {level: self.l2n.shapes_of_net(net, region, True).merged()
                                         for level, region in self.conductors.items()}

    def region(self, net, level):
        return self.flat[net.cluster_id].get(level, db.Region())

    def net_at(self, level, point):
        for net in self.nets:
            for polygon in self.region(net, level).each():
                if polygon.inside(point):
                    return net
        return None

    # Labels
    def top_labels(self):
        for index in self.layout.layer_indexes():
            role = self.roles.get(index)
            for shape in self.top.shapes(index).each(db.Shapes.STexts):
                yield index, role, shape.text

    def name_nets(self):
        labels = {}
        places = {}
        for index, role, text in self.top_labels():
            layer = reader.layer_text(self.layout.get_info(index))
            where = self.units.point(text.x, text.y)
            if role is None or role[1] == "note":
                continue
            if role[1] == "base" or role[2] not in self.conductors:
                self.findings.append(f"label {text.string} at {where} is on {layer}, which carries no net")
                continue
            net = self.net_at(role[2], db.Point(text.x, text.y))
            if net is None:
                self.findings.append(f"label {text.string} at {where} on {layer} touches no shape")
                continue
            labels.setdefault(net.cluster_id, set()).add(text.string)
            places.setdefault(text.string, set()).add(net.cluster_id)

        for name, clusters in sorted(places.items()):
            if len(clusters) > 1:
                self.findings.append(f"label {name} is on {len(clusters)} separate nets")

        for net in self.nets:
            names = sorted(labels.get(net.cluster_id, ()))
            if len(names) > 1:
                self.findings.append(f"one net carries the labels {' and '.join(names)}")
                self.names[net.cluster_id] = ",".join(names)
            elif names:
                self.names[net.cluster_id] = names[0]
            elif self.owned_by_device(net):
                self.names[net.cluster_id] = None
            else:
                box = self.own_extent(net)
                self.findings.append(f"a net it cannot name, at {self.units.box(box)} "
                                     f"({self.describe_levels(net)}), has no label")
                self.names[net.cluster_id] = f"unnamed net at {self.units.box(box)}"

    def owned_by_device(self, net):
        """No shape of the cell's own and at most one device pin."""
        for level in self.conductors:
            if not (self.region(net, level) & self.top_level[level]).is_empty():
                return False
        return len(list(net.each_subcircuit_pin())) <= 1

    def own_extent(self, net):
        box = db.Box()
        for level in self.conductors:
            box += (self.region(net, level) & self.top_level[level]).bbox()
        if box.empty():
            for level in self.conductors:
                box += self.region(net, level).bbox()
        return box

    def describe_levels(self, net):
        return ", ".join(reader.METALS[level] for level in sorted(self.conductors)
                         if not self.region(net, level).is_empty())

    def name(self, net):
        return self.names.get(net.cluster_id)

    def named(self):
        for net in self.nets:
            name = self.name(net)
            if name and not name.startswith("unnamed net"):
                yield name, net


# ----------------------------------------------------------------------
# Cell check
# ----------------------------------------------------------------------

class Check:
    def __init__(self, design, site, grid):
        self.design = design
        self.layout = design.layout
        self.top = design.top
        self.dbu = self.layout.dbu
        self.units = Units(self.dbu)
        self.site = round(site / self.dbu)
        self.grid = round(grid / self.dbu)
        self.findings = []
        self.geometries = {}

    def add(self, text):
        self.findings.append(text)

    def run(self):
        properties = self.design.mag.properties
        self.sections = read_sections(properties, self.dbu)
        self.crossings = read_crossings(properties, self.dbu)
        self.roles = {index: reader.layer_role(self.layout.get_info(index))
                      for index in self.layout.layer_indexes()}
        self.check_layers()
        self.check_sections()
        self.nets = Nets(self.layout, self.top, self.roles, self.units, self.findings)
        for section in self.sections:
            self.rule_one_shapes(section)
        self.rule_one_instances()
        self.outside_sections()
        self.rule_two()
        self.rule_three()

    # Layers and sections
    def check_layers(self):
        for index in self.layout.layer_indexes():
            if self.roles[index] is not None:
                continue
            owners = [cell.name for cell in self.layout.each_cell() if not cell.shapes(index).is_empty()]
            if owners:
                layer = reader.layer_text(self.layout.get_info(index))
                self.add(f"unknown layer {layer} in {', '.join(sorted(owners))}")

    def check_sections(self):
        for section in self.sections:
            label = f"section {section.index} ({section.name})"
            if section.width % self.site or (section.width // self.site) % 2 == 0:
                self.add(f"{label} is {self.units.um(section.width)} um wide, "
                         f"not an odd number of {self.units.um(self.site)} um sites")
            if 2 * section.axis != 2 * section.left + section.width:
                self.add(f"{label} has its axis at {self.units.um(section.axis)} um, "
                         f"not in its middle")
            if section.axis % self.grid:
                self.add(f"{label} has its axis at {self.units.um(section.axis)} um, off the "
                         f"{self.units.um(self.grid)} um grid")
            for net, image in section.mapping.items():
                if section.mapping.get(image) != net:
                    self.add(f"the map of {label} sends {net} to {image} but {image} "
                             f"to {section.mapping.get(image, image)}")

    def section_box(self, section):
        """A section's span, with the outer sections reaching the cell's sides."""
        extent = self.top.bbox()
        left = section.left
        right = section.left + section.width
        if section.left == min(other.left for other in self.sections):
            left = min(left, extent.left - 1)
        if section.left == max(other.left for other in self.sections):
            right = max(right, extent.right + 1)
        return db.Box(left, extent.bottom - 1, right, extent.top + 1)

    def excluded(self, section, role):
        """Boxes over a layer, with their images, where rule 1 does not look."""
        mirror = section.mirror()
        region = db.Region()
        for crossing in self.crossings:
            if crossing.covers(role):
                region.insert(crossing.box)
                region.insert(crossing.box.transformed(mirror))
        return region.merged()

    def shape_layers(self):
        for index in self.layout.layer_indexes():
            role = self.roles[index]
            if role is None or role[1] in ("note", "text"):
                continue
            region = db.Region(self.top.shapes(index))
            if role[1] == "wire":
                region += self.residues(role[2])
            region = region.merged()
            if not region.is_empty():
                yield index, role, region

    def residues(self, level):
        """Cuts onto a metal level, which Magic's .mag keeps off the metal's own shapes.

        A via in a .mag takes the place of the metal under and over it,
        while the GDS draws the metal through, so the metal of a wire level
        is taken with its cuts.
        """
        region = db.Region()
        for index in self.layout.layer_indexes():
            role = self.roles[index]
            if role is not None and role[1] == "cut" and role[2] in (level - 1, level):
                region += db.Region(self.top.shapes(index))
        return region

    # Rule 1: shapes
    def nets_over(self, region, level):
        names = []
        for net in self.nets.nets:
            if not (self.nets.region(net, level) & region).is_empty():
                names.append(self.nets.name(net) or "a device's own net")
        return names

    def rule_one_shapes(self, section):
        mirror = section.mirror()
        for index, role, region in self.shape_layers():
            excluded = self.excluded(section, role)
            inside = db.Region(self.section_box(section)) - excluded
            layer = reader.layer_text(self.layout.get_info(index))
            level = role[2] if role[1] != "base" else None
            rest = region - excluded
            shapes = region & inside
            missing = shapes - rest.transformed(mirror)
            for piece in missing.each():
                owners = self.nets_over(db.Region(piece), level) if level else []
                of = f" of {' and '.join(owners)}" if owners else ""
                self.add(f"rule 1: {layer} shape{of} at {self.units.box(piece.bbox())} "
                         f"has no mirror image")
            if level is None or level not in self.nets.conductors:
                continue
            for name, net in self.nets.named():
                own = shapes & self.nets.region(net, level)
                if own.is_empty():
                    continue
                wanted = section.image(name)
                target = db.Region()
                for other_name, other in self.nets.named():
                    if other_name == wanted:
                        target += self.nets.region(other, level)
                wrong = (own.transformed(mirror) & rest) - target
                for piece in wrong.each():
                    owners = self.nets_over(db.Region(piece), level)
                    self.add(f"rule 1: {layer} shape of {name} at "
                             f"{self.units.box(piece.transformed(mirror).bbox())} mirrors onto "
                             f"{' and '.join(owners)}, where the map asks for {wanted}")

    # Rule 1: placed instances
    def geometry(self, cell_index):
        if cell_index not in self.geometries:
            cell = self.layout.cell(cell_index)
            shapes = {}
            for index in self.layout.layer_indexes():
                role = self.roles[index]
                if role is not None and role[1] in ("note", "text"):
                    continue
                region = db.Region(cell.begin_shapes_rec(index)).merged()
                if not region.is_empty():
                    shapes[reader.layer_text(self.layout.get_info(index))] = region
            self.geometries[cell_index] = shapes
        return self.geometries[cell_index]

    def same_geometry(self, first, second):
        if first == second:
            return True
        one, other = self.geometry(first), self.geometry(second)
        return one.keys() == other.keys() and all((one[key] ^ other[key]).is_empty() for key in one)

    def placements(self):
        for instance in self.top.each_inst():
            if instance.is_complex():
                self.add(f"rule 1: instance of {instance.cell.name} at "
                         f"{self.units.point(instance.trans.disp.x, instance.trans.disp.y)} is "
                         f"scaled or turned off the right angles, which cannot be mirrored")
                continue
            for trans in instance.cell_inst.each_trans():
                yield instance.cell_index, trans

    def section_of(self, box):
        middle = box.center().x
        for section in self.sections:
            if section.left <= middle <= section.left + section.width:
                return section
        return None

    def describe(self, cell_index, trans):
        return (f"{self.layout.cell(cell_index).name} at "
                f"{self.units.point(trans.disp.x, trans.disp.y)} {str(trans).split()[0]}")

    def self_image(self, cell_index, trans, mirror):
        for region in self.geometry(cell_index).values():
            placed = region.transformed(trans)
            if not (placed.transformed(mirror) ^ placed).is_empty():
                return False
        return True

    def rule_one_instances(self):
        placed = list(self.placements())
        for cell_index, trans in placed:
            cell = self.layout.cell(cell_index)
            section = self.section_of(cell.bbox().transformed(trans))
            if section is None:
                self.add(f"rule 1: {self.describe(cell_index, trans)} lies in no section")
                continue
            mirror = section.mirror()
            wanted = mirror * trans
            if any(other_trans == wanted and self.same_geometry(cell_index, other_index)
                   for other_index, other_trans in placed):
                continue
            if self.self_image(cell_index, trans, mirror):
                continue
            text = f"rule 1: {self.describe(cell_index, trans)} has no mirror image " \
                   f"({self.describe(cell_index, wanted)} is missing)"
            near = [other_trans for other_index, other_trans in placed
                    if other_trans.rot == wanted.rot and other_trans.is_mirror() == wanted.is_mirror()
                    and self.same_geometry(cell_index, other_index) and other_trans != trans]
            if near:
                best = min(near, key=lambda other: (other.disp - wanted.disp).length())
                offset = best.disp - wanted.disp
                text += f", the nearest is {self.units.um(offset.x)}, {self.units.um(offset.y)} um from there"
            self.add(text)

    def outside_sections(self):
        covered = db.Region()
        for section in self.sections:
            covered.insert(self.section_box(section))
        for index, role, region in self.shape_layers():
            for piece in (region - covered).each():
                layer = reader.layer_text(self.layout.get_info(index))
                self.add(f"{layer} shape at {self.units.box(piece.bbox())} lies in no section")

    # Rule 2
    def rule_two(self):
        for crossing in self.crossings:
            box = db.Region(crossing.box)
            for net in self.nets.nets:
                name = self.nets.name(net)
                if name in crossing.nets:
                    continue
                if crossing.layers is None:
                    for level in sorted(self.nets.conductors):
                        inside = self.nets.region(net, level) & box
                        if not inside.is_empty():
                            self.rule_two_finding(crossing, name, reader.METALS[level], inside)
                    continue
                for index, role, region in self.shape_layers():
                    if not crossing.covers(role) or role[2] not in self.nets.conductors:
                        continue
                    inside = self.nets.region(net, role[2]) & region & box
                    if not inside.is_empty():
                        layer = reader.layer_text(self.layout.get_info(index))
                        self.rule_two_finding(crossing, name, layer, inside)

    def rule_two_finding(self, crossing, name, layer, inside):
        self.add(f"rule 2: crossing box {crossing.index} {self.units.box(crossing.box)} over "
                 f"{crossing.covered()} holds {name or 'a device net'} on {layer} at "
                 f"{self.units.box(inside.bbox())}, not only {' and '.join(crossing.nets)}")

    # Rule 3
    def wire_length(self, region):
        """Sum of drawn area over drawn width of maximal horizontal strips."""
        strips = {}
        total = 0
        for polygon in region.merged().each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
                box = piece.bbox()
                if piece.area() != box.area():
                    total += piece.area() // max(1, min(box.width(), box.height()))
                    continue
                strips.setdefault((box.left, box.right), []).append((box.bottom, box.top))
        for (left, right), spans in strips.items():
            spans.sort()
            merged = []
            for bottom, top in spans:
                if merged and merged[-1][1] == bottom:
                    merged[-1][1] = top
                else:
                    merged.append([bottom, top])
            for bottom, top in merged:
                total += max(right - left, top - bottom)
        return total

    def measure(self, name):
        length = 0
        cuts = {}
        for other_name, net in self.nets.named():
            if other_name != name:
                continue
            for level in self.nets.conductors:
                length += self.wire_length(self.nets.top_level[level] & self.nets.region(net, level))
            for index in self.nets.indexes(("cut", "contact")):
                level = self.roles[index][2]
                own = db.Region(self.top.shapes(index)).merged() & self.nets.region(net, level)
                layer = reader.layer_text(self.layout.get_info(index))
                cuts[layer] = cuts.get(layer, 0) + own.count()
        return length, cuts

    def rule_three(self):
        names = sorted({name for name, net in self.nets.named()})
        for name in names:
            complement = name + "_N"
            if complement not in names:
                continue
            length, cuts = self.measure(name)
            other_length, other_cuts = self.measure(complement)
            if length != other_length:
                self.add(f"rule 3: {name} has {self.units.um(length)} um of wire and {complement} "
                         f"{self.units.um(other_length)} um")
            for layer in sorted(set(cuts) | set(other_cuts)):
                if cuts.get(layer, 0) != other_cuts.get(layer, 0):
                    self.add(f"rule 3: {name} has {cuts.get(layer, 0)} {layer} cuts and {complement} "
                             f"{other_cuts.get(layer, 0)}")


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def check_cell(path, search, gds):
    notes = []
    findings = []
    try:
        design, files = reader.load(path, search, gds)
        notes = design.notes
        tech = design.mag.tech
        check = Check(design, reader.site_um(tech), reader.grid_um(tech))
        findings = check.findings
        for mag in files.values():
            findings.extend(mag.problems)
        check.run()
    except Stop as stop:
        findings.append(str(stop))
    return findings, notes


def main(arguments):
    parser = argparse.ArgumentParser(prog="symcheck", description="Mirror symmetry check of sutrak cells.")
    parser.add_argument("mags", nargs="+", metavar="CELL.mag")
    parser.add_argument("--path", action="append", default=[], metavar="FOLDER",
                        help="further folder to look for subcell .mag files in")
    parser.add_argument("--gds", metavar="FILE",
                        help="GDS to read if KLayout cannot read the .mag (default ../gds/CELL.gds)")
    options = parser.parse_args(arguments)
    if options.gds and len(options.mags) > 1:
        parser.error("--gds needs a single cell")

    failed = False
    for path in options.mags:
        name = os.path.splitext(os.path.basename(path))[0]
        findings, notes = check_cell(path, options.path, options.gds)
        for note in notes:
            print(f"{name}: note: {note}")
        for finding in findings:
            print(f"{name}: {finding}")
        print(f"{name}: {len(findings)} finding{'' if len(findings) == 1 else 's'}")
        failed = failed or bool(findings)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception:
        traceback.print_exc()
        print("symcheck: stopped by an internal error", file=sys.stderr)
        sys.exit(2)
