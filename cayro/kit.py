"""Kit data and netlists for the model

The MIM constants come from the parameter files that a run's header includes,
and the split array's capacitors from the CAPDAC's netlist.
"""
import ast
import operator
import re
from dataclasses import dataclass
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix (3.45, 10f, 1.5meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    number, suffix = match.groups()
    scale = 1.0
    if suffix:
        key = "meg" if suffix.startswith("meg") else suffix[0]
        if key not in SUFFIXES:
            raise ValueError(f"unknown scale suffix in {text!r}")
        scale = SUFFIXES[key]
    return float(number) * scale


def evaluate(expression, names):
    """Arithmetic of numbers and known names, as the kit writes its parameters."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise ValueError(f"unknown name {node.id} in {expression!r}")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(f"cannot evaluate {expression!r}")
    try:
        return walk(ast.parse(expression, mode="eval"))
    except SyntaxError:
        raise ValueError(f"cannot parse {expression!r}") from None


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


@dataclass(frozen=True)
class MimData:
    """Area capacitance, edge bias and matching of cap_mim_m3_1 at one corner."""
    area_capacitance: float   # F/um2
    edge_bias: float          # um added to each side
    matching: float           # relative sigma times sqrt(um2)

    def capacitance(self, width, length):
        return self.area_capacitance * (width + self.edge_bias) * (length + self.edge_bias)

    def sigma(self, width, length):
        return self.matching / ((width + self.edge_bias) * (length + self.edge_bias)) ** 0.5


def mim_data(header):
    """Read the MIM constants from the files that a run header includes."""
    header = Path(header)
    text = header.read_text()
    corner_factor = re.search(r"\.param\s+corner_factor\s*=\s*([-+.\de]+)", text)
    if not corner_factor:
        raise ValueError(f"{header}: no corner_factor")
    names = {"corner_factor": float(corner_factor.group(1))}
    includes = [Path(line.split(None, 1)[1].strip().strip('"'))
                for line in text.splitlines() if line.lower().startswith(".include")]
    found = {}
    patterns = {"sw_cap_mim_ca": r"\bsw_cap_mim_ca\s*=\s*\{([^}]*)\}",
                "sw_cap_mim_dw": r"\bsw_cap_mim_dw\s*=\s*\{([^}]*)\}",
                "sw_mm_cmim": r"\bsw_mm_cmim\s*=\s*([-+.\deE]+)"}
    for path in includes:
        if not path.is_file():
            continue
        body = path.read_text(errors="replace")
        for name, pattern in patterns.items():
            match = re.search(pattern, body)
            if match and name not in found:
                found[name] = evaluate(match.group(1), names)
    missing = sorted(set(patterns) - set(found))
    if missing:
        raise ValueError(f"{header}: the included kit files give no {', '.join(missing)}")
    return MimData(found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6, found["sw_mm_cmim"])


@dataclass(frozen=True)
class Capacitor:
    name: str
    nodes: tuple
    width: float = 0.0      # um, MIM only
    length: float = 0.0
    value: float = 0.0      # F, plain capacitor only

    @property
    def is_mim(self):
        return self.value == 0.0


def subcircuit(text, name):
    """Logical lines of one .subckt in a netlist."""
    body, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if inside or body:
                raise ValueError(f"subcircuit {name} appears twice")
            inside = True
            body.append(line)
        elif inside:
            body.append(line)
            if keyword == ".ends":
                inside = False
    if not body:
        raise ValueError(f"no subcircuit {name} in the netlist")
    if inside:
        raise ValueError(f"subcircuit {name} has no .ends")
    return body


def capacitors(netlist, cell="cayro_capdac"):
    """Every MIM and plain capacitor of a cell."""
    found = []
    for line in subcircuit(Path(netlist).read_text(), cell)[1:-1]:
        words = line.split()
        element = words[0][0].lower()
        if element == "x" and any(word.lower() == MIM for word in words):
            model = [word.lower() for word in words].index(MIM)
            params = {}
            for word in words[model + 1:]:
                key, _, value = word.partition("=")
                params[key.lower()] = value
            if "w" not in params or "l" not in params:
                raise ValueError(f"MIM without W and L: {line}")
            copies = spice_number(params.get("m", "1")) * spice_number(params.get("mult", "1")) \
                * spice_number(params.get("mf", "1"))
            if copies != 1:
                raise ValueError(f"MIM with m, mult or MF other than 1: {line}")
            found.append(Capacitor(words[0], tuple(n.upper() for n in words[1:model]),
                                   width=spice_number(params["w"]), length=spice_number(params["l"])))
        elif element == "c":
            if len(words) < 4:
                raise ValueError(f"garbled capacitor: {line}")
            extras = [word for word in words[4:] if word.lower() not in ("m=1",)]
            if extras:
                raise ValueError(f"capacitor with parameters the model does not read: {line}")
            found.append(Capacitor(words[0], (words[1].upper(), words[2].upper()),
                                   value=spice_number(words[3])))
    if not found:
        raise ValueError(f"no capacitor in {cell}")
    return found
