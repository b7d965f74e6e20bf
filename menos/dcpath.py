"""Nodes of a bench that have no DC path in its state at t = 0."""

import ast
import math
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT
from .netlist import cell_netlists

CELLS = tuple(cell_netlists())
MOS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
CAPACITORS = ("cap_cmim",)
GROUND = ("0", "gnd")

# Dot cards that set nothing the DC paths depend on. Kit devices are taken by name, so the kit's
# .lib model files are not read.
IGNORED = (".option", ".options", ".temp", ".save", ".lib", ".endl", ".title", ".csparam")

GATES = ("d_and", "d_or", "d_xor")
INVERTED = {"d_nand": "d_and", "d_nor": "d_or", "d_xnor": "d_xor"}

# XSPICE defaults where a .model leaves them out
DEFAULTS = {
    "adc_bridge": {"in_low": 1.0, "in_high": 2.0},
    "dac_bridge": {"out_low": 0.0, "out_high": 1.0},
    "d_dff": {"ic": 0.0},
}


class DcPathError(ValueError):
    pass


# numbers and expressions

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*(?![\w.])",
                    re.IGNORECASE)

FUNCTIONS = {"abs": abs, "sqrt": math.sqrt, "exp": math.exp, "ln": math.log, "log": math.log,
             "log10": math.log10, "sin": math.sin, "cos": math.cos, "tan": math.tan,
             "atan": math.atan, "floor": math.floor, "ceil": math.ceil, "min": min, "max": max,
             "pow": math.pow, "pwr": math.pow, "int": int}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.Mod: operator.mod,
             ast.USub: operator.neg, ast.UAdd: operator.pos, ast.Not: operator.not_,
             ast.Eq: operator.eq, ast.NotEq: operator.ne, ast.Lt: operator.lt,
             ast.LtE: operator.le, ast.Gt: operator.gt, ast.GtE: operator.ge}


class Unknown(Exception):
    """A name or function whose value is not known at t = 0."""


def _scale(match):
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return repr(value)


def number(text):
    """A SPICE number with its scale suffix, or None."""
    match = NUMBER.fullmatch(text.strip())
    return float(_scale(match)) if match else None


def _tree(text):
    source = text.strip()
    if source.startswith(("{", "'")) and source.endswith(("}", "'")):
        source = source[1:-1]
    source = NUMBER.sub(_scale, source.lower())
    source = source.replace("^", "**").replace("&&", " and ").replace("||", " or ")
    source = re.sub(r"!(?!=)", " not ", source)
    try:
        return ast.parse(source.strip(), mode="eval").body
    except SyntaxError as err:
        raise DcPathError(f"cannot read the expression {text!r}") from err


def _evaluate(node, lookup):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
            and not isinstance(node.value, bool):
        return float(node.value)
    if isinstance(node, ast.Name):
        return lookup(node.id)
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        try:
            return OPERATORS[type(node.op)](_evaluate(node.left, lookup), _evaluate(node.right, lookup))
        except (ZeroDivisionError, OverflowError) as err:
            raise DcPathError(f"{ast.unparse(node)} has no value") from err
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return float(OPERATORS[type(node.op)](_evaluate(node.operand, lookup)))
    if isinstance(node, ast.Compare) and all(type(op) in OPERATORS for op in node.ops):
        left, result = _evaluate(node.left, lookup), True
        for op, right in zip(node.ops, node.comparators):
            right = _evaluate(right, lookup)
            result = result and OPERATORS[type(op)](left, right)
            left = right
        return float(result)
    if isinstance(node, ast.BoolOp):
        values = [bool(_evaluate(value, lookup)) for value in node.values]
        return float(all(values) if isinstance(node.op, ast.And) else any(values))
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
        if node.func.id not in FUNCTIONS:
            raise Unknown(node.func.id)
        try:
            return float(FUNCTIONS[node.func.id](*[_evaluate(arg, lookup) for arg in node.args]))
        except (TypeError, ValueError, OverflowError) as err:
            raise DcPathError(f"{ast.unparse(node)} has no value") from err
    raise DcPathError(f"cannot evaluate {ast.unparse(node)!r}")


class Parameters:
    """.param values, evaluated when first asked for, so that overrides reach every expression."""

    def __init__(self):
        self.raw = {}
        self.cache = {}
        self.pending = []

    def set(self, name, text):
        self.raw[name.lower()] = text
        self.cache.clear()

    def __contains__(self, name):
        return name.lower() in self.raw

    def __getitem__(self, name):
        name = name.lower()
        if name in self.cache:
            return self.cache[name]
        if name not in self.raw:
            raise DcPathError(f"parameter {name} is not defined")
        if name in self.pending:
            raise DcPathError(f"parameter {name} depends on itself")
        self.pending.append(name)
        try:
            value = self.value(self.raw[name])
        finally:
            self.pending.remove(name)
        self.cache[name] = value
        return value

    def value(self, text):
        try:
            return _evaluate(_tree(text), self.__getitem__)
        except Unknown as err:
            raise DcPathError(f"{text!r} calls the unknown function {err}") from err


# reading

@dataclass
class Card:
    text: str
    where: str

    def fail(self, message):
        raise DcPathError(f"{self.where}: {message}: {self.text}")


@dataclass
class Subcircuit:
    name: str
    ports: list
    cards: list = field(default_factory=list)


@dataclass
class Deck:
    parameters: Parameters = field(default_factory=Parameters)
    models: dict = field(default_factory=dict)
    subcircuits: dict = field(default_factory=dict)
    cards: list = field(default_factory=list)
    globals: set = field(default_factory=set)


def _logical_lines(path, text, title):
    lines, control = [], False
    for number_, line in enumerate(text.splitlines(), 1):
        if title and number_ == 1:
            continue
        line = re.split(r";| \$ ", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        head = stripped.split()[0].lower()
        if control:
            control = head != ".endc"
            continue
        if head == ".control":
            control = True
            continue
        if stripped.startswith("+"):
            if not lines:
                raise DcPathError(f"{path}:{number_}: a continuation line starts the file")
            lines[-1][1] += " " + stripped[1:].strip()
            continue
        lines.append([f"{path}:{number_}", stripped])
    if control:
        raise DcPathError(f"{path}: .control has no .endc")
    return [Card(text, where) for where, text in lines]


def _include_path(word, folder):
    word = word.strip("'\"").replace("$ROOT", str(ROOT))
    path = Path(word)
    return path if path.is_absolute() else folder / path


def _read(deck, path, text, title, stack):
    folder = Path(path).parent
    current = None
    for card in _logical_lines(path, text, title):
        words = card.text.split()
        head = words[0].lower()
        if head == ".end":
            break
        if head in (".include", ".inc"):
            if len(words) != 2:
                card.fail(".include takes one file")
            included = _include_path(words[1], folder).resolve()
            if included in stack:
                card.fail("the file includes itself")
            if not included.is_file():
                card.fail(f"the included file {included} is missing")
            _read(deck, included, included.read_text(), False, stack + [included])
        elif head == ".subckt":
            if current is not None:
                card.fail("nested subcircuits are not handled")
            if len(words) < 2 or any("=" in word or word.lower() == "params:" for word in words):
                card.fail("a subcircuit header holds a name and its ports only")
            current = Subcircuit(words[1].lower(), [word.lower() for word in words[2:]])
        elif head == ".ends":
            if current is None:
                card.fail(".ends without .subckt")
            _define(deck, current, card)
            current = None
        elif head == ".param":
            if current is not None:
                card.fail("parameters inside a subcircuit are not handled")
            for name, value in _assignments(card, card.text[len(words[0]):]):
                deck.parameters.set(name, value)
        elif head == ".model":
            _model(deck, card)
        elif head == ".global":
            deck.globals.update(word.lower() for word in words[1:])
        elif head.startswith("."):
            if head not in IGNORED:
                card.fail(f"the dot card {head} is not handled")
        elif current is not None:
            current.cards.append(card)
        else:
            deck.cards.append(card)
    if current is not None:
        raise DcPathError(f"{path}: subcircuit {current.name} has no .ends")


def _define(deck, subcircuit, card):
    known = deck.subcircuits.get(subcircuit.name)
    if known is not None and ([c.text for c in known.cards], known.ports) != \
            ([c.text for c in subcircuit.cards], subcircuit.ports):
        card.fail(f"subcircuit {subcircuit.name} is defined twice, differently")
    deck.subcircuits[subcircuit.name] = subcircuit


TOKEN = re.compile(r"\{[^{}]*\}|'[^']*'|[()\[\]=]|[^\s()\[\]={},']+|\S")


def _tokens(text):
    return TOKEN.findall(text.replace(",", " "))


def _assignments(card, text):
    tokens = _tokens(text)
    if not tokens or len(tokens) % 3:
        card.fail("expected name=value pairs")
    pairs = []
    for index in range(0, len(tokens), 3):
        name, equals, value = tokens[index:index + 3]
        if equals != "=" or not re.fullmatch(r"[a-z_]\w*", name, re.IGNORECASE) or value in "()[]=":
            card.fail("expected name=value pairs")
        pairs.append((name, value))
    return pairs


def _model(deck, card):
    match = re.fullmatch(r"\.model\s+(\S+)\s+([a-z_]\w*)\s*(?:\((.*)\)|(.*))", card.text,
                         re.IGNORECASE | re.DOTALL)
    if not match:
        card.fail("cannot read the model")
    body = (match.group(3) if match.group(3) is not None else match.group(4)).strip()
    deck.models[match.group(1).lower()] = (match.group(2).lower(),
                                           dict(_assignments(card, body)) if body else {})


def read(path=None, text=None, cells=CELLS, vdd=3.3):
    """A deck with the cells placed before it and vdd set, as signoff runs it."""
    if text is None:
        path = Path(path)
        if not path.is_file():
            raise DcPathError(f"deck {path} is missing")
        text = path.read_text()
    path = Path(path) if path is not None else ROOT / "benches" / "deck.sp"
    deck = Deck()
    deck.parameters.set("vdd", repr(float(vdd)))
    for cell in cells:
        cell = Path(cell)
        if not cell.is_file():
            raise DcPathError(f"cell netlist {cell} is missing")
        _read(deck, cell, cell.read_text(), False, [cell.resolve()])
    _read(deck, path, text, True, [path.resolve()])
    return deck


# flattening

@dataclass
class Element:
    kind: str
    name: str
    nodes: tuple
    value: object = None
    model: str = ""
    data: dict = field(default_factory=dict)


def _source_value(card, tokens, parameters):
    """Value of a V or I source at t = 0: its transient function's, else its DC value."""
    dc, transient, index = None, None, 0

    def value(token):
        if token in "()[]=":
            card.fail("expected a value")
        return parameters.value(token)

    while index < len(tokens):
        word = tokens[index].lower()
        if index + 1 < len(tokens) and tokens[index + 1] == "(":
            close = tokens.index(")", index) if ")" in tokens[index:] else -1
            if close < 0:
                card.fail(f"{word}( is not closed")
            arguments = [value(token) for token in tokens[index + 2:close]]
            transient = _function_value(card, word, arguments)
            index = close + 1
        elif index + 1 < len(tokens) and tokens[index + 1] == "=":
            if index + 2 >= len(tokens):
                card.fail(f"{word}= has no value")
            index += 3
        elif word == "dc":
            if index + 1 >= len(tokens):
                card.fail("dc has no value")
            dc = value(tokens[index + 1])
            index += 2
        elif word == "ac":
            index += 2
            if index < len(tokens) and (number(tokens[index]) is not None or tokens[index].startswith("{")):
                index += 1
        elif dc is None and transient is None:
            dc = value(tokens[index])
            index += 1
        else:
            card.fail(f"cannot read {tokens[index]!r}")
    if transient is not None:
        return transient
    return 0.0 if dc is None else dc


def _function_value(card, name, arguments):
    if name in ("pulse", "exp") and arguments:
        return arguments[0]
    if name == "pwl" and arguments and len(arguments) % 2 == 0:
        return arguments[1]
    if name == "sin" and len(arguments) >= 2:
        phase = arguments[5] if len(arguments) > 5 else 0.0
        return arguments[0] + arguments[1] * math.sin(math.radians(phase))
    card.fail(f"the source function {name} with {len(arguments)} values is not handled")


def _flatten(deck, cards, prefix, nodes, elements, stack):
    def net(name):
        name = name.lower()
        if name in GROUND:
            return "0"
        if name in deck.globals:
            return name
        if name in nodes:
            return nodes[name]
        return prefix + name

    for card in cards:
        letter = card.text[0].lower()
        if letter == "x":
            _instance(deck, card, prefix + card.text.split()[0].lower(), net, elements, stack)
            continue
        try:
            _element(deck, card, prefix, net, elements)
        except DcPathError as err:
            if str(err).startswith(card.where):
                raise
            raise DcPathError(f"{card.where}: {err}: {card.text}") from err


def _element(deck, card, prefix, net, elements):
    words = card.text.split()
    letter = words[0][0].lower()
    name = prefix + words[0].lower()
    if letter in "vi":
        tokens = _tokens(card.text)
        if len(tokens) < 3 or any(token in "()[]={}" for token in tokens[1:3]):
            card.fail("a source needs two nodes")
        value = _source_value(card, tokens[3:], deck.parameters)
        kind = "voltage" if letter == "v" else "current"
        elements.append(Element(kind, name, (net(tokens[1]), net(tokens[2])), value))
    elif letter in "rlc":
        words, _ = _split(card, _tokens(card.text))
        if len(words) != 4:
            card.fail("a two-terminal element needs two nodes and a value")
        deck.parameters.value(words[3])
        kind = {"r": "resistor", "l": "inductor", "c": "capacitor"}[letter]
        elements.append(Element(kind, name, (net(words[1]), net(words[2]))))
    elif letter == "b":
        _behavioural(card, name, net, elements)
    elif letter in "eh":
        if len(words) < 4:
            card.fail("a controlled source needs its nodes and a gain")
        elements.append(Element("voltage", name, (net(words[1]), net(words[2]))))
    elif letter in "gf":
        if len(words) < 4:
            card.fail("a controlled source needs its nodes and a gain")
        elements.append(Element("current", name, (net(words[1]), net(words[2]))))
    elif letter == "a":
        _xspice(deck, card, name, net, elements)
    else:
        card.fail(f"the element letter {letter!r} is not handled")


def _split(card, tokens):
    words, options, index = [], {}, 0
    while index < len(tokens):
        if index + 1 < len(tokens) and tokens[index + 1] == "=":
            if index + 2 >= len(tokens) or tokens[index + 2] in "()[]=":
                card.fail(f"{tokens[index]}= has no value")
            options[tokens[index].lower()] = tokens[index + 2]
            index += 3
        elif tokens[index] in "()[]=":
            card.fail(f"unexpected {tokens[index]!r}")
        else:
            words.append(tokens[index])
            index += 1
    return words, options


def _instance(deck, card, name, net, elements, stack):
    words, options = _split(card, _tokens(card.text))
    if len(words) < 3:
        card.fail("an instance needs its nodes and a subcircuit")
    model, pins = words[-1].lower(), [net(word) for word in words[1:-1]]
    if model in MOS:
        if len(pins) != 4:
            card.fail(f"{model} has four pins")
        elements.append(Element("mos", name, tuple(pins), model=MOS[model]))
    elif model in CAPACITORS:
        if len(pins) != 2:
            card.fail(f"{model} has two pins")
        elements.append(Element("capacitor", name, tuple(pins)))
    elif model in deck.subcircuits:
        subcircuit = deck.subcircuits[model]
        if options:
            card.fail("parameters of a subcircuit instance are not handled")
        if len(pins) != len(subcircuit.ports):
            card.fail(f"subcircuit {model} has {len(subcircuit.ports)} pins, the instance gives {len(pins)}")
        if model in stack:
            card.fail(f"subcircuit {model} instantiates itself")
        _flatten(deck, subcircuit.cards, name + ".", dict(zip(subcircuit.ports, pins)), elements,
                 stack + [model])
    else:
        card.fail(f"subcircuit {model} is neither a kit device nor defined in the deck or its cells")


REFERENCE = re.compile(r"\bv\(\s*([^\s(),]+)\s*(?:,\s*([^\s(),]+)\s*)?\)", re.IGNORECASE)


def _behavioural(card, name, net, elements):
    match = re.fullmatch(r"\S+\s+(\S+)\s+(\S+)\s+([vi])\s*=\s*(.+)", card.text, re.IGNORECASE)
    if not match:
        card.fail("a behavioural source reads 'name n+ n- v = expression' or 'i = expression'")
    references = []

    def placeholder(found):
        references.append((net(found.group(1)), net(found.group(2)) if found.group(2) else "0"))
        return f" node_{len(references) - 1} "

    tree = _tree(REFERENCE.sub(placeholder, match.group(4)))
    kind = "behavioural" if match.group(3).lower() == "v" else "current"
    elements.append(Element(kind, name, (net(match.group(1)), net(match.group(2))),
                            data={"tree": tree, "references": references}))


def _ports(card, tokens):
    ports, index = [], 0
    while index < len(tokens):
        if tokens[index] == "[":
            if "]" not in tokens[index:]:
                card.fail("a port vector is not closed")
            close = tokens.index("]", index)
            vector = tokens[index + 1:close]
            if not vector or any(token in "[(){}=" for token in vector):
                card.fail("cannot read a port vector")
            ports.append(vector)
            index = close + 1
        elif tokens[index] in "]()=":
            card.fail(f"unexpected {tokens[index]!r}")
        else:
            ports.append(tokens[index])
            index += 1
    return ports


def _xspice(deck, card, name, net, elements):
    ports = _ports(card, _tokens(card.text)[1:])
    if len(ports) < 2 or not isinstance(ports[-1], str):
        card.fail("an XSPICE device needs its ports and a model")
    model_name = ports.pop().lower()
    if model_name not in deck.models:
        card.fail(f"model {model_name} is not defined")
    kind, options = deck.models[model_name]
    parameters = dict(DEFAULTS.get(kind, {}))
    parameters.update({key.lower(): deck.parameters.value(text) for key, text in options.items()})

    def node(word):
        if word.startswith(("~", "%")):
            card.fail(f"port modifier in {word!r} is not handled")
        return None if word.lower() == "null" else net(word)

    def scalars(count):
        if len(ports) != count or not all(isinstance(port, str) for port in ports):
            card.fail(f"{kind} takes {count} scalar ports")
        return [node(port) for port in ports]

    def vectors():
        groups = [[port] if isinstance(port, str) else port for port in ports]
        if len(groups) != 2 or len(groups[0]) != len(groups[1]):
            card.fail(f"{kind} takes an input and an output of equal width")
        return [node(port) for port in groups[0]], [node(port) for port in groups[1]]

    if kind in ("adc_bridge", "dac_bridge"):
        inputs, outputs = vectors()
    elif kind in GATES or kind in INVERTED:
        if len(ports) != 2 or not isinstance(ports[1], str):
            card.fail(f"{kind} takes an input vector and one output")
        inputs = [node(port) for port in ([ports[0]] if isinstance(ports[0], str) else ports[0])]
        outputs = [node(ports[1])]
    elif kind in ("d_inverter", "d_buffer"):
        inputs, outputs = scalars(2)[:1], scalars(2)[1:]
    elif kind == "d_dff":
        pins = scalars(6)
        inputs, outputs = pins[:4], pins[4:]
    else:
        card.fail(f"the XSPICE model type {kind} is not handled")
    if any(port is None for port in inputs[:2]) or (kind != "d_dff" and None in inputs):
        card.fail("an input is null")
    elements.append(Element("xspice", name, tuple(inputs), model=kind,
                            data={"outputs": outputs, "parameters": parameters}))


def flatten(deck):
    elements = []
    _flatten(deck, deck.cards, "", {}, elements, [])
    return elements


# state at t = 0

def _logic(level, vdd):
    if level is None:
        return None
    if abs(level) <= 1e-6 * vdd:
        return 0
    if abs(level - vdd) <= 1e-6 * vdd:
        return 1
    return None


def _inverters(elements):
    """CMOS inverters: (input, output, NMOS rail, PMOS rail) of an NMOS and a PMOS that share
    their gate and one channel terminal."""
    by_gate = {}
    for element in elements:
        if element.kind == "mos":
            by_gate.setdefault(element.nodes[1], []).append(element)
    found = []
    for gate, devices in by_gate.items():
        for nmos in (d for d in devices if d.model == "n"):
            for pmos in (d for d in devices if d.model == "p"):
                for output in {nmos.nodes[0], nmos.nodes[2]} & {pmos.nodes[0], pmos.nodes[2]}:
                    low = nmos.nodes[2] if nmos.nodes[0] == output else nmos.nodes[0]
                    high = pmos.nodes[2] if pmos.nodes[0] == output else pmos.nodes[0]
                    if output not in (low, high, gate):
                        found.append((gate, output, low, high))
    return found


def _gate(kind, values):
    base = INVERTED.get(kind, kind)
    if base == "d_and":
        result = 0 if 0 in values else (1 if all(v == 1 for v in values) else None)
    elif base == "d_or":
        result = 1 if 1 in values else (0 if all(v == 0 for v in values) else None)
    else:
        result = None if None in values else sum(values) % 2
    if result is not None and kind in INVERTED:
        result = 1 - result
    return result


def _flop(values, parameters):
    """d_dff at t = 0: set or reset if asserted, else its initial state. A null set or reset
    reads 0; one not known yet leaves the output unknown."""
    _, _, set_, reset = values
    if set_ is None or reset is None or (set_ == 1 and reset == 1):
        return None
    if set_ == 1 or reset == 1:
        return set_
    return int(parameters["ic"]) if parameters["ic"] in (0, 1) else None


def state(elements, vdd, parameters):
    """Levels of the analog nodes and values of the digital ones at t = 0. A level stays None
    where no source, bridge or inverter fixes it."""
    levels, digital = {"0": 0.0}, {}
    inverters = _inverters(elements)

    def fix(node, value):
        if node is not None and value is not None and levels.get(node) is None:
            levels[node] = value
            return True
        return False

    def drive(node, value):
        if node is not None and value is not None and digital.get(node) is None:
            digital[node] = value
            return True
        return False

    def lookup(references):
        def find(name):
            if name == "time":
                return 0.0
            match = re.fullmatch(r"node_(\d+)", name)
            if match:
                plus, minus = references[int(match.group(1))]
                if levels.get(plus) is None or levels.get(minus) is None:
                    raise Unknown(name)
                return levels[plus] - levels[minus]
            if name in parameters:
                return parameters[name]
            raise Unknown(name)
        return find

    changed = True
    while changed:
        changed = False
        for element in elements:
            if element.kind == "voltage" and element.value is not None:
                plus, minus = element.nodes
                if levels.get(minus) is not None:
                    changed |= fix(plus, levels[minus] + element.value)
                elif levels.get(plus) is not None:
                    changed |= fix(minus, levels[plus] - element.value)
            elif element.kind == "behavioural":
                plus, minus = element.nodes
                try:
                    value = _evaluate(element.data["tree"], lookup(element.data["references"]))
                except (Unknown, DcPathError):
                    continue
                if levels.get(minus) is not None:
                    changed |= fix(plus, levels[minus] + value)
            elif element.kind == "xspice":
                changed |= _digital(element, levels, digital, fix, drive)
        for gate, output, low, high in inverters:
            if _logic(levels.get(low), vdd) == 0 and _logic(levels.get(high), vdd) == 1:
                value = _logic(levels.get(gate), vdd)
                if value is not None:
                    changed |= fix(output, vdd * (1 - value))
    return levels, digital


def _digital(element, levels, digital, fix, drive):
    kind, parameters, outputs = element.model, element.data["parameters"], element.data["outputs"]
    changed = False
    if kind == "adc_bridge":
        for node, output in zip(element.nodes, outputs):
            level = levels.get(node)
            if level is not None:
                value = 1 if level >= parameters["in_high"] else 0 if level <= parameters["in_low"] else None
                changed |= drive(output, value)
        return changed
    values = [digital.get(node) for node in element.nodes]
    if kind == "dac_bridge":
        for value, output in zip(values, outputs):
            if value is not None:
                changed |= fix(output, parameters["out_high"] if value else parameters["out_low"])
        return changed
    if kind == "d_dff":
        value = _flop([0 if node is None else level for node, level in zip(element.nodes, values)],
                      parameters)
        changed |= drive(outputs[0], value)
        return changed | drive(outputs[1], None if value is None else 1 - value)
    if kind in ("d_inverter", "d_buffer"):
        value = values[0]
        if value is not None and kind == "d_inverter":
            value = 1 - value
        return drive(outputs[0], value)
    return drive(outputs[0], _gate(kind, values))


# DC paths

def conducts(element, levels, vdd):
    """A MOS conducts unless its gate is at a logic level that turns it off: an analog or unknown
    gate level is a bias, not a switch."""
    value = _logic(levels.get(element.nodes[1]), vdd)
    if value is None:
        return True
    return value == (1 if element.model == "n" else 0)


def floating(elements, levels, vdd):
    """Analog nodes that reach neither ground nor a source through DC paths."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(a, b):
        if a is not None and b is not None:
            parent[root(a)] = root(b)

    nodes = set()
    for element in elements:
        if element.kind == "xspice":
            if element.model == "adc_bridge":
                nodes.update(element.nodes)
            if element.model == "dac_bridge":
                for output in element.data["outputs"]:
                    nodes.add(output)
                    join(output, "0")
            continue
        nodes.update(element.nodes)
        if element.kind in ("voltage", "behavioural", "resistor", "inductor"):
            join(*element.nodes)
        elif element.kind == "mos" and conducts(element, levels, vdd):
            join(element.nodes[0], element.nodes[2])
    nodes.discard(None)
    ground = root("0")
    return sorted(node for node in nodes if node not in GROUND and root(node) != ground)


def check(path=None, text=None, cells=CELLS, vdd=3.3, overrides=None):
    """Nodes without a DC path at t = 0, with .param overrides as alterparam sets them."""
    deck = read(path, text, cells, vdd)
    for name, value in (overrides or {}).items():
        if name.lower() not in deck.parameters:
            raise DcPathError(f"parameter {name} to override is not in the deck")
        deck.parameters.set(name, str(value))
    rail = deck.parameters["vdd"]
    elements = flatten(deck)
    levels, _ = state(elements, rail, deck.parameters)
    return floating(elements, levels, rail)


# benches

@dataclass(frozen=True)
class State:
    name: str
    deck: Path
    overrides: tuple = ()
    cells: tuple = CELLS
    text: object = None

    def check(self, vdd):
        text = self.text() if self.text is not None else None
        return check(self.deck, text, self.cells, vdd, dict(self.overrides))


# Decks that include their own cells rather than take them from signoff
OWN_CELLS = ("integrator_cost.sp",)


def _code(code):
    return tuple((f"code{bit}", (code >> bit) & 1) for bit in range(4))


def _logic_deck():
    from . import logic_check
    from .spec import Spec

    vcm = Spec.read(ROOT / "specs" / "channel.toml").supply["vcm"]
    return logic_check.deck(logic_check.POINTS, vcm)


def _trim_deck():
    from . import trim_check

    return trim_check.deck()


def states(folder=ROOT / "benches"):
    """Every bench deck in the states its analyses start from. The conversion runs the trim search
    with search = 1, then resets at whichever code the search chose, so each code is a state."""
    found = []
    decks = sorted(Path(folder).glob("*.sp"))
    if not decks:
        raise DcPathError(f"no bench deck in {folder}")
    for deck in decks:
        cells = () if deck.name in OWN_CELLS else CELLS
        if deck.name == "conversion.sp":
            found.append(State("conversion.sp, trim search", deck, (), cells))
            found.append(State("conversion.sp, committed code", deck, (("search", 0),), cells))
            found += [State(f"conversion.sp, code {code}", deck, (("search", 0),) + _code(code), cells)
                      for code in range(16)]
        else:
            found.append(State(deck.name, deck, (), cells))
    conversion = Path(folder) / "conversion.sp"
    found.append(State("menos.logic_check deck", conversion, (("search", 0),) + _code(8), CELLS,
                       _logic_deck))
    found.append(State("menos.trim_check deck", conversion, (), CELLS, _trim_deck))
    return found


def main(decks=(), overrides=None, cells=None, corner_name="tt"):
    from . import corners

    vdd = corners.get(corner_name).vdd
    if decks:
        every = states()
        chosen = []
        for deck in decks:
            path = Path(deck).resolve()
            listed = [state for state in every if state.deck.resolve() == path and state.text is None]
            if listed and not overrides and cells is None:
                chosen += listed
            else:
                chosen.append(State(str(deck), path, tuple((overrides or {}).items()),
                                    CELLS if cells is None else tuple(cells)))
    else:
        chosen = states()

    floating_states, failed = 0, 0
    for state in chosen:
        try:
            nodes = state.check(vdd)
        except (ValueError, OSError, KeyError) as err:
            print(f"dcpath: {state.name}: could not check: {err}")
            failed += 1
            continue
        if nodes:
            floating_states += 1
            print(f"dcpath: {state.name}: {len(nodes)} nodes without a DC path: {' '.join(nodes)}")
        else:
            print(f"dcpath: {state.name}: every node has a DC path")
    print(f"dcpath: {len(chosen)} states at {corner_name}, {floating_states} with a node without a "
          f"DC path, {failed} not checked")
    return 1 if floating_states or failed else 0
