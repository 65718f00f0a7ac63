"""Comparator strobe windows"""
import ast
import math
import operator
import re
from pathlib import Path

from cayro import design
from cayro.measure import crossings

RTL = Path(__file__).resolve().parent.parent / "rtl" / "cayro_sar_ctrl.sv"
LEAD_NS = 2

# The drawn latch decides within the first 40 ns of a strobe at tt and ff_hot,
# where its regeneration time constant is 3 to 4 ns (31.7 and 24.9 ns for 15 to
# 60 uV at TOP); a breakpoint every 4 ns holds the step under twice that. Only
# at ss_cold does it take longer, with a time constant near 10 ns (81.3 ns), so
# the rest of each window takes a breakpoint every 16 ns. Each breakpoint costs
# about four time points, since ngspice restarts at a tenth of the gap after it.
SPACING_NS = 4
FINE_NS = 40
COARSE_SPACING_NS = 16

# CMPCLK rises about 4 ns after the falling CLK edge in the decks, behind the
# logic's input bridge, the d_cosim delay and the output bridge's edge, so each
# window runs on by this much beyond twice the decision time.
STROBE_DELAY_NS = 10

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul}


def _evaluate(expression, known, path):
    """Value of an integer parameter expression in terms of the parameters before it."""
    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) is int:
            return node.value
        if isinstance(node, ast.Name) and node.id in known:
            return known[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise ValueError(f"{path}: cannot read the parameter expression {expression.strip()!r}")

    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError:
        raise ValueError(f"{path}: cannot read the parameter expression {expression.strip()!r}") from None
    return value(tree.body)


def sequencer_cycles(path=RTL):
    """Cycle numbers of the sequencer, read from the parameters of its RTL."""
    text = re.sub(r"//.*", "", Path(path).read_text())
    values = {}
    pattern = r"\b(?:parameter|localparam)\s+(?:int\s+)?(\w+)\s*=\s*([^,;)\n]+)"
    for name, expression in re.findall(pattern, text):
        values[name] = _evaluate(expression, values, path)
    missing = [name for name in ("RELEASE_CYCLE", "HOLD_CYCLE", "LAST_CYCLE", "RESULT_CYCLE")
               if name not in values]
    if missing:
        raise ValueError(f"{path}: no parameter {', '.join(missing)}")
    return {
        "RELEASE_CYCLE": values["RELEASE_CYCLE"],
        "HOLD_CYCLE": values["HOLD_CYCLE"],
        "REPEAT_CYCLES": values["LAST_CYCLE"] - values["HOLD_CYCLE"] + 1,
        "RESULT_CYCLES_AFTER_HOLD": values["RESULT_CYCLE"] - values["HOLD_CYCLE"],
    }


def disagreements(path=RTL):
    """Sequencer constants of cayro/design.py that differ from the RTL."""
    return [f"{name} is {getattr(design, name)} in cayro/design.py and {value} in the RTL"
            for name, value in sequencer_cycles(path).items() if getattr(design, name) != value]


def period_ns():
    return round(design.CLOCK_PERIOD * 1e9)


def repeat_ns():
    return design.REPEAT_CYCLES * period_ns()


def strobe_starts_ns():
    """Instants after the release of PD at which the first conversion's strobes start.

    CMPCLK is high while CLK is low in the bit cycles, the cycles after the hold
    up to the one before the result.
    """
    period = period_ns()
    cycle_zero = design.RELEASE_TO_CYCLE_ZERO * period
    cycles = range(design.HOLD_CYCLE + 1, design.HOLD_CYCLE + design.RESULT_CYCLES_AFTER_HOLD)
    return [round(cycle_zero + (cycle + 0.5) * period) for cycle in cycles]


def windows_ns():
    """Windows of short steps after the release of PD, one a strobe of the first conversion."""
    after = SPACING_NS * math.ceil((2 * design.COMPARATOR_DECISION_NS + STROBE_DELAY_NS) / SPACING_NS)
    windows = [(start - LEAD_NS, start + after) for start in strobe_starts_ns()]
    if windows[-1][1] - windows[0][0] >= repeat_ns():
        raise ValueError("the strobe windows of one conversion outlast the repeat period")
    return windows


def vertices():
    """PWL vertices of one repeat period, in ns from the first window's start and in mV."""
    windows = windows_ns()
    origin = windows[0][0]
    points = []
    for start, stop in windows:
        fine_end = min(stop, start + LEAD_NS + FINE_NS)
        times = list(range(start, fine_end + 1, SPACING_NS))
        times += list(range(times[-1] + COARSE_SPACING_NS, stop + COARSE_SPACING_NS, COARSE_SPACING_NS))
        for number, time in enumerate(times):
            points.append((time - origin, number % 2))
    points.append((repeat_ns(), 0))
    return points


def windows_until(release, stop):
    """Windows in seconds of every conversion from the release of PD until stop."""
    found = []
    for conversion in range(math.floor((stop - release) / (repeat_ns() * 1e-9)) + 1):
        offset = release + conversion * repeat_ns() * 1e-9
        found += [(offset + start * 1e-9, offset + end * 1e-9) for start, end in windows_ns()]
    return found


def check_strobes(t, cmpclk, vdd, release):
    """Number of strobes and the least window after one, in seconds.

    Every rising CMPCLK edge must lie in a window, with at least twice the
    comparator's decision time of the window after it.
    """
    edges = crossings(t, cmpclk, vdd / 2, rising=True)
    if not edges:
        raise ValueError("CMPCLK never rises")
    windows = windows_until(release, t[-1])
    needed = 2 * design.COMPARATOR_DECISION_NS * 1e-9
    least = math.inf
    for edge in edges:
        ends = [end for start, end in windows if start <= edge <= end]
        if not ends:
            raise ValueError(f"the strobe at {edge * 1e6:.4f} us lies outside every window of short steps")
        if ends[0] - edge < needed:
            raise ValueError(f"the strobe at {edge * 1e6:.4f} us has {(ends[0] - edge) * 1e9:.1f} ns of "
                             f"window after it, less than twice the comparator's decision time")
        least = min(least, ends[0] - edge)
    return len(edges), least
