import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

PFET = re.compile(r"(?i)^(sky130_fd_pr__)?pfet_01v8$")
NFET = re.compile(r"(?i)^(sky130_fd_pr__)?nfet_01v8$")
KIT_PREFIX = "sky130_fd_pr__"
NAME = re.compile(r"^[A-Za-z][^\s{}'\"=()]*$")
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 2, "f": 2, "g": 2, "h": 2, "b": 2,
                 "k": 2, "s": 2, "w": 2, "j": 3, "q": 3, "t": 4, "o": 4, "u": 3, "z": 3, "a": 1, "p": 2, "n": 1, "y": 2}


class NetlistError(ValueError):
    pass


@dataclass
class Line:
    text: str        # physical lines as read, continuations included
    where: str
    words: list = field(default_factory=list)


@dataclass
class Subcircuit:
    name: str
    ports: list
    head: Line
    body: list
    where: str


@dataclass
class Netlist:
    path: Path
    title: Line | None
    items: list                     # Line or Subcircuit, in file order
    subcircuits: dict               # lower-case name to Subcircuit


# PARSING

def _words(text, where):
    """Tokens of one logical line; braces and quotes group, and 'w = 1' becomes 'w=1'."""
    words, current, depth, quote = [], "", 0, ""
    for character in text:
        if quote:
            current += character
            quote = "" if character == quote else quote
        elif character in "'\"":
            current += character
            quote = character
        elif character == "{":
            current += character
            depth += 1
        elif character == "}":
            if depth == 0:
                raise NetlistError(f"{where}: unbalanced brace")
            current += character
            depth -= 1
        elif character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if quote or depth:
        raise NetlistError(f"{where}: unbalanced quote or brace")
    if current:
        words.append(current)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    if any(word == "=" or word.startswith("=") for word in joined):
        raise NetlistError(f"{where}: a parameter has no name")
    return joined


def _logical_lines(path, skip_title):
    text = path.read_text(errors="strict")
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        stripped = raw.strip()
        if skip_title and number == 1:
            lines.append(Line(raw, where))
        elif stripped.startswith("+"):
            owner = next((line for line in reversed(lines) if line.words), None)
            if owner is None:
                raise NetlistError(f"{where}: a continuation line follows nothing")
            owner.text += "\n" + raw
            owner.words += _words(stripped[1:], where)
        elif not stripped or stripped.startswith("*"):
            lines.append(Line(raw, where))
        else:
            lines.append(Line(raw, where, _words(stripped.split(" $ ")[0].split(";")[0], where)))
    return lines


def _parameter(word):
    return "=" in word or word.lower() == "params:"


def _check_element(line):
    words = line.words
    head = words[0]
    if head.startswith("."):
        return
    if not NAME.match(head):
        raise NetlistError(f"{line.where}: not a SPICE line: {line.text.strip()[:60]}")
    kind = head[0].lower()
    if kind == "x":
        _nodes_and_cell(line)
    elif kind == "m":
        if len(words) < 6 or any(map(_parameter, words[1:6])):
            raise NetlistError(f"{line.where}: transistor {head} needs four nodes and a model")
    elif kind in ELEMENT_NODES:
        if len(words) < 1 + ELEMENT_NODES[kind] or any(map(_parameter, words[1:1 + ELEMENT_NODES[kind]])):
            raise NetlistError(f"{line.where}: element {head} has too few nodes")
    else:
        raise NetlistError(f"{line.where}: unknown element {head}")


def _nodes_and_cell(line):
    first_parameter = next((k for k, word in enumerate(line.words[1:], 1) if _parameter(word)), len(line.words))
    plain = line.words[1:first_parameter]
    if len(plain) < 2:
        raise NetlistError(f"{line.where}: instance {line.words[0]} names no nodes or no subcircuit")
    return plain[:-1], plain[-1]


def _same(first, second):
    """A repeated definition is harmless when it is the same text, since ngspice keeps the first.
    The sign-off netlist writes a child's definition again under each parent."""
    return [line.words for line in [first.head, *first.body]] == [line.words for line in [second.head, *second.body]]


def parse(path, deck=False):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} does not exist")
    try:
        lines = _logical_lines(path, deck)
    except UnicodeDecodeError:
        raise NetlistError(f"{path} is not a text netlist") from None
    title = lines.pop(0) if deck and lines else None

    items, subcircuits, current, control = [], {}, None, False
    for line in lines:
        words = line.words
        keyword = words[0].lower() if words else ""
        if control:
            (current.body if current else items).append(line)
            control = keyword != ".endc"
            continue
        if not words or keyword.startswith("*"):
            (current.body if current else items).append(line)
        elif keyword == ".control":
            control = True
            (current.body if current else items).append(line)
        elif keyword == ".subckt":
            if current:
                raise NetlistError(f"{line.where}: nested .subckt is not supported")
            if len(words) < 2 or not NAME.match(words[1]):
                raise NetlistError(f"{line.where}: .subckt without a name")
            ports = [word for word in words[2:] if not _parameter(word)]
            current = Subcircuit(words[1], ports, line, [], line.where)
        elif keyword == ".ends":
            if not current:
                raise NetlistError(f"{line.where}: .ends without .subckt")
            current.body.append(line)
            if current.name.lower() not in subcircuits:
                subcircuits[current.name.lower()] = current
                items.append(current)
            elif not _same(subcircuits[current.name.lower()], current):
                raise NetlistError(f"{line.where}: subcircuit {current.name} is defined twice, differently")
            current = None
        else:
            _check_element(line)
            (current.body if current else items).append(line)
    if current:
        raise NetlistError(f"{current.where}: .subckt {current.name} has no .ends")
    if control:
        raise NetlistError(f"{path}: .control has no .endc")
    return Netlist(path, title, items, subcircuits)


# AGING

def _is_instance(line):
    return bool(line.words) and line.words[0][0].lower() == "x"


def _device(line):
    """(drain, gate, source) of a pfet_01v8 line, or None."""
    if not line.words:
        return None
    kind = line.words[0][0].lower()
    if kind == "m":
        model = line.words[5]
        nodes = line.words[1:5]
    elif kind == "x":
        nodes, model = _nodes_and_cell(line)
        if len(nodes) != 4:
            return None
    else:
        return None
    if not PFET.match(model):
        return None
    return nodes[0], nodes[1], nodes[2]


def _render(words):
    return " ".join(words)


class Ager:
    def __init__(self, library, shift):
        self.library = library      # lower-case name to Subcircuit
        self.shift = shift
        self.copies = {}            # (name, rails) to (new name, text, devices counted through the hierarchy)
        self.order = []

    def copy_name(self, name, rails):
        taken = {*self.library, *(copy[0].lower() for copy in self.copies.values())}
        candidate = f"{name}_aged"
        if candidate.lower() in taken:
            candidate = f"{name}_aged_{'_'.join(sorted(rails))}"
        number = 2
        base = candidate
        while candidate.lower() in taken:
            candidate = f"{base}{number}"
            number += 1
        return candidate

    def age(self, name, rails):
        """Name of the aged copy of a subcircuit whose ports in rails feed the pull-ups."""
        key = (name.lower(), frozenset(rail.lower() for rail in rails))
        if key in self.copies:
            return self.copies[key][0], self.copies[key][2]
        cell = self.library[name.lower()]
        new_name = self.copy_name(cell.name, sorted(rails))
        self.copies[key] = (new_name, None, 0)

        used = {word.lower() for line in cell.body for word in line.words}
        lines, count = [], 0
        for line in cell.body:
            device = _device(line)
            if device and (device[0].lower() in key[1] or device[2].lower() in key[1]):
                lines += self._shifted(line, used)
                count += 1
                continue
            if _is_instance(line):
                nodes, child = _nodes_and_cell(line)
                hit = [k for k, node in enumerate(nodes) if node.lower() in key[1]]
                if hit and not child.lower().startswith(KIT_PREFIX):
                    if child.lower() not in self.library:
                        raise NetlistError(f"{line.where}: {child} is not defined, so the rail's devices inside it can't be reached")
                    definition = self.library[child.lower()]
                    if len(definition.ports) != len(nodes):
                        raise NetlistError(f"{line.where}: {line.words[0]} has {len(nodes)} nodes and {child} {len(definition.ports)} ports")
                    if child.lower() == name.lower():
                        raise NetlistError(f"{line.where}: {child} instances itself")
                    child_name, child_count = self.age(child, {definition.ports[k] for k in hit})
                    words = list(line.words)
                    words[len(nodes) + 1] = child_name
                    lines.append(_render(words))
                    count += child_count
                    continue
            if line.words and line.words[0].lower() == ".ends" and len(line.words) > 1:
                lines.append(f"{line.words[0]} {new_name}")
                continue
            lines.append(line.text)

        head = list(cell.head.words)
        head[1] = new_name
        text = "\n".join([_render(head), *lines])
        self.copies[key] = (new_name, text, count)
        self.order.append(key)
        return new_name, count

    def _shifted(self, line, used):
        device = line.words[0]
        node = self._fresh(f"{device}_gate_aged", used)
        source = self._fresh(f"V{device}_aged", used)
        words = list(line.words)
        words[2] = node
        return [_render(words), f"{source} {node} {line.words[2]} DC {self.shift:.6g}"]

    @staticmethod
    def _fresh(name, used):
        candidate, number = name, 2
        while candidate.lower() in used:
            candidate = f"{name}{number}"
            number += 1
        used.add(candidate.lower())
        return candidate


def insert_shift(netlist_paths, top_path, instance, cell, rail, shift):
    """Text of the rewritten top file followed by the aged copies, and the number of shifted pull-ups."""
    if not math.isfinite(shift):
        raise NetlistError("the shift must be a finite number of volts")
    top_path = Path(top_path)
    if not top_path.is_file():
        raise NetlistError(f"{top_path} does not exist")
    deck = re.search(r"(?im)^\s*\.end\s*\Z", top_path.read_text(errors="replace")) is not None
    top = parse(top_path, deck)
    library = {}
    for path in netlist_paths:
        if Path(path).resolve() == top_path.resolve():
            continue
        for name, definition in parse(path).subcircuits.items():
            if name in library and not _same(library[name], definition):
                raise NetlistError(f"subcircuit {definition.name} is defined twice ({library[name].where}, {definition.where})")
            library.setdefault(name, definition)
    for name, definition in top.subcircuits.items():
        if name in library:
            raise NetlistError(f"subcircuit {definition.name} is defined twice ({library[name].where}, {definition.where})")
        library[name] = definition

    if cell.lower() not in library:
        raise NetlistError(f"subcircuit {cell} is not defined in the netlist")
    target = library[cell.lower()]
    if rail.lower() not in (port.lower() for port in target.ports):
        raise NetlistError(f"{cell} has no port {rail}")

    places = [line for item in top.items for line in (item.body if isinstance(item, Subcircuit) else [item])
              if _is_instance(line) and line.words[0].lower() == instance.lower()]
    if len(places) != 1:
        raise NetlistError(f"{top_path} holds {len(places)} instances named {instance}; exactly one is needed")
    place = places[0]
    nodes, instanced = _nodes_and_cell(place)
    if instanced.lower() != cell.lower():
        raise NetlistError(f"{place.where}: {instance} instances {instanced}, not {cell}")
    if len(nodes) != len(target.ports):
        raise NetlistError(f"{place.where}: {instance} has {len(nodes)} nodes and {cell} {len(target.ports)} ports")

    ager = Ager(library, shift)
    rail_port = next(port for port in target.ports if port.lower() == rail.lower())
    aged_name, count = ager.age(cell, {rail_port})
    if count == 0:
        raise NetlistError(f"no pfet_01v8 in {cell} has its source or drain on {rail}")
    words = list(place.words)
    words[len(nodes) + 1] = aged_name
    place.text = _render(words)

    copies = [ager.copies[key][1] for key in ager.order]
    out = [top.title.text] if top.title else []
    ending = []
    for item in top.items:
        lines = [item.head, *item.body] if isinstance(item, Subcircuit) else [item]
        for line in lines:
            if deck and line.words and line.words[0].lower() == ".end":
                ending.append(line.text)
            else:
                out.append(line.text)
    out += ["", "* AGED COPIES", *("\n".join([copy, ""]) for copy in copies), *ending]
    return "\n".join(out) + "\n", count, aged_name


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m farms.shift",
                                     description="Put a series gate source on every pull-up of one instance. "
                                                 "Include the output in place of the top file.")
    parser.add_argument("--netlist", action="append", required=True, help="file of subcircuits (repeatable)")
    parser.add_argument("--top", required=True, help="file that instances the target")
    parser.add_argument("--instance", required=True)
    parser.add_argument("--cell", required=True, help="subcircuit of the instance")
    parser.add_argument("--rail", required=True, help="port of the cell that feeds the pull-ups")
    parser.add_argument("--shift", type=float, required=True, help="volts added to each pull-up gate")
    parser.add_argument("--out", required=True)
    parser.add_argument("--expect", type=int, help="number of pull-ups that must be shifted, or the run fails")
    options = parser.parse_args(arguments)
    try:
        text, count, aged_name = insert_shift(options.netlist, options.top, options.instance, options.cell,
                                              options.rail, options.shift)
        if options.expect is not None and count != options.expect:
            raise NetlistError(f"{count} pull-ups of {options.instance} are on {options.rail}, not {options.expect}")
        Path(options.out).write_text(text)
    except (NetlistError, OSError) as error:
        print(f"shift: {error}", file=sys.stderr)
        return 1
    print(f"shift: {options.instance} now instances {aged_name}, {count} pull-ups shifted by {options.shift:g} V",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
