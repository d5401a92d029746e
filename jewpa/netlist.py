import argparse
import dataclasses
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_PORTS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}
TOP_INSTANCE = "xdut"
VARIABLE = "device_nodes"
NODES_PER_LINE = 8


class NetlistError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Mos:
    name: str  # hierarchical, as ngspice flattens it
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def terminals(self):
        """{terminal: vector}, the form of the timing file's device lines."""
        return {"d": vector(self.drain), "g": vector(self.gate), "s": vector(self.source), "b": vector(self.bulk)}


@dataclasses.dataclass
class Line:
    where: str
    words: list


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    where: str
    body: list = dataclasses.field(default_factory=list)


def vector(net):
    return "0" if net == "0" else f"v({net})"


# READING

def logical_lines(path, title=True, including=()):
    """The deck's lines with comments gone, continuations joined and every .include followed.

    The .lib lines name the kit's model sections and are skipped, as is the .control block.
    """
    path = Path(path)
    if path.resolve() in including:
        raise NetlistError(f"{path}: included from itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not text") from None

    rows = text.splitlines()
    if title:
        rows[:1] = [""]
    pending, in_control = None, False
    for number, row in enumerate(rows, 1):
        where = f"{path}, line {number}"
        if in_control:
            in_control = row.lower().split()[:1] != [".endc"]
            continue
        row = _strip_comment(row)
        if not row.strip():
            continue
        if row.startswith("+"):
            if pending is None:
                raise NetlistError(f"{where}: a continuation line follows nothing")
            pending = (pending[0], pending[1] + " " + row[1:])
            continue
        if pending is not None:
            yield from _finish(*pending, path, including)
        pending = None

        word = row.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".end":
            return
        else:
            pending = (where, row)
    if in_control:
        raise NetlistError(f"{path}: .control has no .endc")
    if pending is not None:
        yield from _finish(*pending, path, including)


def _strip_comment(row):
    if row.lstrip().startswith("*"):
        return ""
    row = row.split(";", 1)[0]
    return re.split(r"\s\$", row, maxsplit=1)[0].rstrip()


def _finish(where, text, path, including):
    words = _split(text, where)
    kind = words[0].lower()
    if kind in (".include", ".inc"):
        if len(words) != 2:
            raise NetlistError(f"{where}: .include takes one file")
        target = Path(words[1].strip("\"'"))
        if not target.is_absolute():
            target = path.parent / target
        yield from logical_lines(target, title=False, including=(*including, path.resolve()))
    elif kind != ".lib":
        yield Line(where, words)


def _split(text, where):
    """Words of one line, with a braced or quoted expression kept whole and name = value joined."""
    words, current, depth, quote = [], "", 0, None
    for character in text:
        if quote:
            current += character
            quote = None if character == quote else quote
        elif character in "'\"":
            current += character
            quote = character
        elif character == "{":
            current += character
            depth += 1
        elif character == "}":
            if depth == 0:
                raise NetlistError(f"{where}: unbalanced }}")
            current += character
            depth -= 1
        elif character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if depth or quote:
        raise NetlistError(f"{where}: unbalanced {{ or quote")
    if current:
        words.append(current)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def _is_parameter(word):
    return "=" in word or word.lower() == "params:"


# HIERARCHY

def parse(lines):
    """(top-level lines, {name: Subckt}, global nets)."""
    top, subckts, globals_, current = [], {}, set(), None
    for line in lines:
        kind = line.words[0].lower()
        if kind == ".subckt":
            if current is not None:
                raise NetlistError(f"{line.where}: .subckt inside .subckt {current.name}")
            if len(line.words) < 2 or _is_parameter(line.words[1]):
                raise NetlistError(f"{line.where}: .subckt has no name")
            name = line.words[1].lower()
            if name in subckts:
                raise NetlistError(f"{line.where}: .subckt {name} is defined twice (first at {subckts[name].where})")
            ports = []
            for word in line.words[2:]:
                if _is_parameter(word):
                    break
                ports.append(word.lower())
            current = Subckt(name, ports, line.where)
        elif kind == ".ends":
            if current is None:
                raise NetlistError(f"{line.where}: .ends with no .subckt open")
            subckts[current.name], current = current, None
        elif kind == ".global":
            globals_.update(word.lower() for word in line.words[1:])
        elif kind.startswith("."):
            continue
        else:
            _check_element(line)
            (top if current is None else current.body).append(line)
    if current is not None:
        raise NetlistError(f"{current.where}: .subckt {current.name} has no .ends")
    return top, subckts, globals_


def _check_element(line):
    name = line.words[0]
    if not re.fullmatch(r"[A-Za-z][\w.#\[\]<>-]*", name):
        raise NetlistError(f"{line.where}: {name} is not an element name")
    if name[0] in "MmNn":
        raise NetlistError(f"{line.where}: {name} is a bare device, but every MOS must be an instance of "
                           f"{' or '.join(MOS_MODELS)} so that its stress is followed")
    if len(line.words) < 3:
        raise NetlistError(f"{line.where}: {name} has too few fields")


def _instance(line):
    """(name, nodes, subckt) of an X line."""
    fields = []
    for word in line.words[1:]:
        if _is_parameter(word):
            break
        fields.append(word)
    if len(fields) < 2:
        raise NetlistError(f"{line.where}: {line.words[0]} needs nodes and a subcircuit")
    return line.words[0].lower(), [node.lower() for node in fields[:-1]], fields[-1].lower()


def devices(path, top=TOP_INSTANCE):
    """Every MOS below the top instance of the deck at path, in netlist order."""
    lines, subckts, globals_ = parse(logical_lines(path))
    tops = [line for line in lines if line.words[0].lower() == top]
    if len(tops) != 1:
        raise NetlistError(f"{path}: {len(tops)} instances named {top}, exactly one is needed")
    found = []
    _expand(tops[0], subckts, globals_, {}, "", found, ())
    return found


def _expand(line, subckts, globals_, ports, prefix, found, stack):
    name, nodes, model = _instance(line)
    path = f"{prefix}{name}"

    def net(node):
        if node == "0" or node in globals_:
            return node
        return ports.get(node, f"{prefix}{node}" if prefix else node)

    nets = [net(node) for node in nodes]
    if model in KIT_PORTS:
        if len(nets) != KIT_PORTS[model]:
            raise NetlistError(f"{line.where}: {model} takes {KIT_PORTS[model]} nodes, {name} has {len(nets)}")
        if model in MOS_MODELS:
            found.append(Mos(path, model, *nets))
        return
    if model not in subckts:
        raise NetlistError(f"{line.where}: {name} instantiates {model}, which is neither defined in the deck "
                           "nor a device of the kit")
    if model in stack:
        raise NetlistError(f"{line.where}: {model} instantiates itself")
    subckt = subckts[model]
    if len(nets) != len(subckt.ports):
        raise NetlistError(f"{line.where}: {name} gives {len(nets)} nodes to {model}, which has "
                           f"{len(subckt.ports)} ports")
    inner = dict(zip(subckt.ports, nets))
    for child in subckt.body:
        if child.words[0][0] in "Xx":
            _expand(child, subckts, globals_, inner, f"{path}.", found, (*stack, model))


# NODE LIST

def nodes(found):
    """The vectors of every MOS net, ground left out."""
    if not found:
        raise NetlistError("the netlist holds no MOS")
    return sorted({vector(net) for mos in found for net in (mos.drain, mos.gate, mos.source, mos.bulk)} - {"0"})


def script(vectors, variable=VARIABLE):
    """An ngspice script that sets variable to the list of vectors."""
    lines = ["*ng_script"]
    for start in range(0, len(vectors), NODES_PER_LINE):
        chunk = " ".join(vectors[start:start + NODES_PER_LINE])
        lines.append(f"set {variable} = ( {chunk} )" if start == 0 else f"set {variable} = ( ${variable} {chunk} )")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jewpa.netlist",
                                     description="List every MOS below Xdut of a signoff deck, or write its nets as an "
                                                 "ngspice script.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--script", type=Path, help="write the ngspice script here instead of the list")
    parser.add_argument("--variable", default=VARIABLE)
    args = parser.parse_args(argv)

    # A failed run must leave no script behind, or the deck would source an old one.
    if args.script:
        args.script.unlink(missing_ok=True)
    try:
        found = devices(args.deck)
        vectors = nodes(found)
    except NetlistError as error:
        print(f"jewpa.netlist: {error}", file=sys.stderr)
        return 1

    if args.script:
        args.script.write_text(script(vectors, args.variable))
    else:
        for mos in found:
            print(mos.name, mos.model, *mos.terminals.values())
    return 0


if __name__ == "__main__":
    sys.exit(main())
