"""Transistors of a SPICE subcircuit, flattened with their sizes, for the layout scripts."""

import ast
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
DRAWN_PARAMS = {"w", "l", "ng", "m", "as", "ad", "ps", "pd", "nrd", "nrs", "trise", "sa", "sb", "sd"}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])?[a-z]*(?![\w.])", re.IGNORECASE)
FUNCTIONS = {"min": min, "max": max, "abs": abs, "sqrt": math.sqrt, "floor": math.floor, "ceil": math.ceil,
             "int": math.trunc, "nint": lambda x: math.copysign(math.floor(abs(x) + 0.5), x)}


class SchematicError(ValueError):
    """A line of the schematic that this reader cannot turn into placed transistors."""


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    lines: list = field(default_factory=list)


@dataclass
class Transistor:
    """One device of the flattened netlist; nets and name carry the instance path joined by '_'."""
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int
    path: tuple


def number(text):
    """A SPICE number such as 0.45u, 1e-6 or 2meg, as a float."""
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise SchematicError(f"not a number: {text!r}")
    mantissa, exponent, suffix = match.groups()
    value = float(mantissa + (exponent or ""))
    return value * SUFFIXES[suffix.lower()] if suffix else value


def evaluate(text, scope):
    """Value of a parameter: a number, a name, or an expression in braces or quotes."""
    text = text.strip()
    if text[:1] in "{'" and text[-1:] in "}'":
        text = text[1:-1]
    python = NUMBER.sub(lambda match: repr(number(match.group(0))), text)
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError as error:
        raise SchematicError(f"cannot read the expression {text!r}") from error

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            if node.id.lower() not in scope:
                raise SchematicError(f"unknown parameter {node.id!r} in {text!r}")
            return scope[node.id.lower()]
        if isinstance(node, ast.BinOp):
            left, right = walk(node.left), walk(node.right)
            operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
                         ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
            if type(node.op) in operators:
                return operators[type(node.op)](left, right)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS:
            return FUNCTIONS[node.func.id.lower()](*(walk(argument) for argument in node.args))
        raise SchematicError(f"cannot evaluate {text!r}")

    return float(walk(tree))


def assignments(words):
    """Split 'a b c w=1u l={x*2}' into the positional words and the name=value pairs."""
    text = " ".join(words)
    text = re.sub(r"\s*=\s*", "=", text)
    positional, named = [], {}
    for word in re.findall(r"[^\s{}']+=(?:\{[^}]*\}|'[^']*'|\S+)|\S+", text):
        if "=" in word and not word.startswith("="):
            key, value = word.split("=", 1)
            named[key.lower()] = value
        elif named:
            raise SchematicError(f"a node follows the parameters in {text!r}")
        else:
            positional.append(word)
    return positional, named


def logical_lines(text, source):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[;$]|^\s*[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SchematicError(f"{source}:{number_}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number_, line.strip()))
    return lines


class Schematic:
    """The subcircuits of one SPICE file, read for layout."""

    def __init__(self, text, source="<netlist>"):
        self.source = source
        self.subcircuits = {}
        self.params = {}
        current = None
        for line_number, line in logical_lines(text, source):
            where = f"{source}:{line_number}"
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise SchematicError(f"{where}: .subckt inside {current.name}")
                if len(words) < 2:
                    raise SchematicError(f"{where}: .subckt with no name")
                ports, defaults = assignments(words[2:])
                if ports and ports[-1].lower() == "params:":
                    ports.pop()
                current = Subcircuit(words[1].lower(), ports, defaults)
            elif keyword == ".ends":
                if current is None:
                    raise SchematicError(f"{where}: .ends with no .subckt")
                self.subcircuits[current.name] = current
                current = None
            elif keyword == ".param":
                _, named = assignments(words[1:])
                target = current.defaults if current is not None else self.params
                target.update(named)
            elif keyword == ".end":
                break
            elif keyword.startswith("x"):
                if current is None:
                    raise SchematicError(f"{where}: instance {words[0]} outside a subcircuit")
                current.lines.append((where, words))
            else:
                raise SchematicError(f"{where}: cannot place {line!r} (only transistors and subcircuits)")
        if current is not None:
            raise SchematicError(f"{source}: .subckt {current.name} has no .ends")

    @classmethod
    def read(cls, path):
        path = Path(path)
        return cls(path.read_text(), str(path))

    def scope(self):
        scope = {}
        for name, value in self.params.items():
            scope[name] = evaluate(value, scope)
        return scope

    def flatten(self, name):
        """Every transistor under subcircuit `name`, with the top's port names kept as they are."""
        top = self.subcircuits.get(name.lower())
        if top is None:
            raise SchematicError(f"{self.source}: no subcircuit {name}")
        scope = self.scope()
        for key, value in top.defaults.items():
            scope[key] = evaluate(value, scope)
        transistors = []
        self._walk(top, {port.lower(): port for port in top.ports}, scope, (), transistors, [top.name])
        return transistors

    def _walk(self, subcircuit, nets, scope, path, out, stack):
        def net(node):
            key = node.lower()
            if key in nets:
                return nets[key]
            if key in ("0", "gnd"):
                return "0"
            return "_".join(path + (key,))

        for where, words in subcircuit.lines:
            positional, named = assignments(words[1:])
            if not positional:
                raise SchematicError(f"{where}: {words[0]} names no subcircuit")
            model, nodes = positional[-1].lower(), positional[:-1]
            instance = words[0]
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise SchematicError(f"{where}: {instance} needs drain, gate, source and bulk")
                unknown = set(named) - DRAWN_PARAMS
                if unknown:
                    raise SchematicError(f"{where}: {instance} has parameters that the layout cannot draw: "
                                         f"{sorted(unknown)}")
                try:
                    size = {key: evaluate(named[key], scope) for key in ("w", "l") if key in named}
                    fingers = evaluate(named.get("ng", "1"), scope)
                    times = evaluate(named.get("m", "1"), scope)
                except SchematicError as error:
                    raise SchematicError(f"{where}: {instance}: {error}") from None
                if set(size) != {"w", "l"}:
                    raise SchematicError(f"{where}: {instance} needs both w and l")
                if fingers != int(fingers) or fingers < 1 or times != int(times) or times < 1:
                    raise SchematicError(f"{where}: {instance} has ng or m that is no whole number")
                drain, gate, source, bulk = (net(node) for node in nodes)
                here = path + (instance.lower(),)
                out.append(Transistor("_".join(here), MOS_MODELS[model], drain, gate, source, bulk,
                                      size["w"] * times, size["l"], int(fingers) * int(times), here))
            elif model in self.subcircuits:
                child = self.subcircuits[model]
                if model in stack:
                    raise SchematicError(f"{where}: {model} instantiates itself")
                if len(nodes) != len(child.ports):
                    raise SchematicError(f"{where}: {instance} gives {len(nodes)} nodes to {model}, which has "
                                         f"{len(child.ports)} ports")
                inner = self.scope()
                try:
                    given = {key: evaluate(value, scope) for key, value in named.items()}
                    for key in given:
                        if key not in child.defaults:
                            raise SchematicError(f"{model} has no parameter {key}")
                    for key, value in child.defaults.items():
                        inner[key] = given[key] if key in given else evaluate(value, inner)
                except SchematicError as error:
                    raise SchematicError(f"{where}: {instance}: {error}") from None
                ports = {port.lower(): net(node) for port, node in zip(child.ports, nodes)}
                self._walk(child, ports, inner, path + (instance.lower(),), out, stack + [model])
            else:
                raise SchematicError(f"{where}: {instance} uses {positional[-1]}, which is neither a kit "
                                     f"transistor nor a subcircuit of {self.source}")
