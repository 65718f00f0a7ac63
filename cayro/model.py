"""Cayro channel model

VOUT = V0 - Rt (Is - ZA Iu), settling from the follower level with the time
constant of the drawn amplifier, converted by the split array with its unit
mismatch and bridge wiring, and by a comparator with an input offset.
"""
import re
from dataclasses import dataclass

import numpy as np

from cayro import design

BITS = 10
CODES = 1 << BITS
MSB_UNITS = 31
LSB_BITS = 5
TOP, LSB_NODE, GROUND = "TOP", "LSBN", "VSS"


# Split array

@dataclass
class SplitArray:
    """Capacitances in farads; the leading axis of each array may hold many draws.

    Each bottom-plate net has a share on TOP and a share on LSBN. The MSB units
    and LSB groups hold their main share in msb and lsb; msb_cross, lsb_cross and
    term_cross hold the share on the other node (wiring between the plates and
    the other node), zero when not given.
    """
    msb: np.ndarray        # (..., 31) units on TOP, in thermometer order
    lsb: np.ndarray        # (..., 5) binary groups on LSBN, bit 0 first
    term: np.ndarray       # (...,) terminating unit on LSBN
    bridge: np.ndarray     # (...,) bridge between LSBN and TOP
    top_stray: float       # wiring from TOP to fixed nets
    lsb_stray: float       # wiring from LSBN to fixed nets
    msb_cross: np.ndarray = None   # (..., 31) on LSBN
    lsb_cross: np.ndarray = None   # (..., 5) on TOP
    term_cross: np.ndarray = None  # (...,) on TOP

    def __post_init__(self):
        if self.msb_cross is None:
            self.msb_cross = np.zeros(MSB_UNITS)
        if self.lsb_cross is None:
            self.lsb_cross = np.zeros(LSB_BITS)
        if self.term_cross is None:
            self.term_cross = 0.0

    def node_totals(self):
        c_top = (self.msb.sum(axis=-1) + np.sum(self.lsb_cross, axis=-1) + self.term_cross
                 + self.bridge + self.top_stray)
        c_lsb = (self.lsb.sum(axis=-1) + self.term + self.bridge + self.lsb_stray
                 + np.sum(self.msb_cross, axis=-1))
        return c_top, c_lsb

    def levels(self, codes=None):
        """Trial level of each code as a share of REFP - REFN above REFN.

        A bottom plate with a on TOP and b on LSBN moves TOP by C_L a + Cb b over
        det = C_T C_L - Cb^2; every bottom plate samples VOUT and a one switches
        it to REFP.
        """
        codes = np.asarray(np.arange(CODES) if codes is None else codes)
        _, c_lsb = self.node_totals()
        msb_weight = np.asarray(c_lsb)[..., None] * self.msb \
            + np.asarray(self.bridge)[..., None] * self.msb_cross
        lsb_weight = np.asarray(self.bridge)[..., None] * self.lsb \
            + np.asarray(c_lsb)[..., None] * self.lsb_cross
        msb_on = np.concatenate([np.zeros(msb_weight.shape[:-1] + (1,)),
                                 np.cumsum(msb_weight, axis=-1)], axis=-1)[..., codes >> LSB_BITS]
        bit_matrix = ((codes & (1 << LSB_BITS) - 1)[:, None] >> np.arange(LSB_BITS)) & 1
        lsb_on = lsb_weight @ bit_matrix.T
        return (msb_on + lsb_on) / np.asarray(self.sampled_weight())[..., None]

    def sampled_weight(self):
        """Weight of every plate that samples VOUT, the terminating unit's included."""
        _, c_lsb = self.node_totals()
        on_top = self.msb.sum(axis=-1) + np.sum(self.lsb_cross, axis=-1) + self.term_cross
        on_lsb = self.lsb.sum(axis=-1) + self.term + np.sum(self.msb_cross, axis=-1)
        return c_lsb * on_top + self.bridge * on_lsb

    def attenuation(self):
        """Swing on TOP for one volt on every bottom plate."""
        c_top, c_lsb = self.node_totals()
        return self.sampled_weight() / (c_top * c_lsb - self.bridge ** 2)


def dnl(levels):
    """DNL of every code from 1 to 1022, in LSB of the end-point line."""
    levels = np.asarray(levels)
    transitions = levels[..., 1:]
    lsb = (transitions[..., -1] - transitions[..., 0]) / (CODES - 2)
    steps = np.diff(transitions, axis=-1)
    return steps / lsb[..., None] - 1.0


def worst(values):
    """Value of largest magnitude along the last axis, sign kept."""
    values = np.asarray(values)
    index = np.abs(values).argmax(axis=-1)
    return np.take_along_axis(values, index[..., None], axis=-1)[..., 0]


# Reading the array from its netlist

# Nets that hold still while the array converts
FIXED_NETS = frozenset({"VSS", "VDD", "VREFA", "REFP", "REFN", "VOUT", "TRACK", "TOPRST",
                        "TRK", "TRKB", "RST", "RSTB"})


def _index(net, prefix):
    match = re.fullmatch(rf"{prefix}\[?(\d+)\]?", net)
    return int(match.group(1)) if match else None


def bottom_plate(net):
    """Role of a bottom-plate net: ("msb", unit), ("lsb", bit), ("term", 0), or None."""
    unit = _index(net, "BM")
    if unit is not None and 0 <= unit < MSB_UNITS:
        return "msb", unit
    bit = _index(net, "BL")
    if bit is not None and 0 <= bit < LSB_BITS:
        return "lsb", bit
    if net == "BT":
        return "term", 0
    return None


@dataclass
class Couplings:
    """Wiring capacitors on TOP and LSBN, sorted by the rule of the split array."""
    bridge: float           # between TOP and LSBN, part of the bridge
    top_stray: float        # TOP to fixed nets
    lsb_stray: float        # LSBN to fixed nets
    nets: dict              # bottom-plate net -> [on TOP, on LSBN]


def couplings(capacitors):
    """Sort every plain capacitor on TOP or LSBN; any other net at its far end fails."""
    found = Couplings(0.0, 0.0, 0.0, {})
    for cap in capacitors:
        if cap.is_mim:
            continue
        if len(cap.nodes) != 2:
            raise ValueError(f"{cap.name}: a capacitor needs two nodes")
        nodes = set(cap.nodes)
        if nodes == {TOP, LSB_NODE}:
            found.bridge += cap.value
            continue
        for node in (TOP, LSB_NODE):
            if node not in nodes or len(nodes) < 2:
                continue
            (other,) = nodes - {node}
            if other in FIXED_NETS:
                if node == TOP:
                    found.top_stray += cap.value
                else:
                    found.lsb_stray += cap.value
            elif bottom_plate(other) is not None:
                found.nets.setdefault(other, [0.0, 0.0])[node == LSB_NODE] += cap.value
            else:
                raise ValueError(f"{cap.name}: {node} couples to {other}, which is neither a "
                                 "bottom plate nor a fixed net")
    return found


def net_weights(capacitors, mim):
    """Nominal weight C_L a + Cb b of each bottom-plate net, with the node totals.

    a and b are the net's capacitance on TOP and on LSBN, MIMs and wiring alike.
    """
    wiring = couplings(capacitors)
    shares = {net: list(pair) for net, pair in wiring.nets.items()}
    bridge = wiring.bridge
    stray = {TOP: wiring.top_stray, LSB_NODE: wiring.lsb_stray}
    for cap in capacitors:
        if not cap.is_mim:
            continue
        nodes = set(cap.nodes)
        value = mim.capacitance(cap.width, cap.length)
        if nodes == {TOP, LSB_NODE}:
            bridge += value
        elif nodes & {TOP, LSB_NODE} and len(nodes) == 2:
            (node,) = nodes & {TOP, LSB_NODE}
            (other,) = nodes - {node}
            if other in FIXED_NETS:
                stray[node] += value
            else:
                shares.setdefault(other, [0.0, 0.0])[node == LSB_NODE] += value
    c_top = sum(a for a, _ in shares.values()) + bridge + stray[TOP]
    c_lsb = sum(b for _, b in shares.values()) + bridge + stray[LSB_NODE]
    weights = {net: c_lsb * a + bridge * b for net, (a, b) in shares.items()}
    return weights, {"c_top": c_top, "c_lsb": c_lsb, "bridge": bridge}


@dataclass
class ArrayNetlist:
    """The array's capacitors by role: nominal values and their relative sigmas."""
    values: np.ndarray      # F, one per MIM instance
    sigmas: np.ndarray      # relative, one per MIM instance
    role: list              # ("msb", unit), ("lsb", bit), ("term", 0) or ("bridge", 0)
    top_stray: float
    lsb_stray: float
    wiring: list = None     # (kind, index, node, F) from the wiring, which does not mismatch

    def array(self, values=None):
        values = self.values if values is None else values
        lead = values.shape[:-1]
        msb = np.zeros(lead + (MSB_UNITS,))
        lsb = np.zeros(lead + (LSB_BITS,))
        msb_cross = np.zeros(MSB_UNITS)
        lsb_cross = np.zeros(LSB_BITS)
        term = np.zeros(lead)
        bridge = np.zeros(lead)
        term_cross = 0.0
        for column, (kind, index) in enumerate(self.role):
            if kind == "msb":
                msb[..., index] += values[..., column]
            elif kind == "lsb":
                lsb[..., index] += values[..., column]
            elif kind == "term":
                term = term + values[..., column]
            else:
                bridge = bridge + values[..., column]
        for kind, index, node, value in self.wiring or []:
            main = (kind == "msb") == (node == TOP)
            if kind == "bridge":
                bridge = bridge + value
            elif kind == "msb":
                if main:
                    msb[..., index] += value
                else:
                    msb_cross[index] += value
            elif kind == "lsb":
                if main:
                    lsb[..., index] += value
                else:
                    lsb_cross[index] += value
            elif node == LSB_NODE:
                term = term + value
            else:
                term_cross += value
        return SplitArray(msb, lsb, term, bridge, self.top_stray, self.lsb_stray,
                          msb_cross, lsb_cross, term_cross)

    def draw(self, count, seed):
        """Arrays with each MIM drawn from its own Gaussian, as the kit's mismatch model."""
        rng = np.random.default_rng(seed)
        scale = 1.0 + self.sigmas * rng.standard_normal((count, len(self.values)))
        return self.array(self.values * scale)


def read_array(capacitors, mim):
    """Sort the CAPDAC's capacitors into the split array; anything unplaced fails.

    MIMs between TOP and an MSB net, LSBN and an LSB or terminating net, and LSBN
    and TOP form the array and mismatch. Wiring on either node follows couplings().
    """
    values, sigmas, role = [], [], []
    msb_seen, lsb_count, term_count, bridge_count = set(), [0] * LSB_BITS, 0, 0
    for cap in capacitors:
        if not cap.is_mim:
            continue
        nodes = set(cap.nodes)
        if len(cap.nodes) != 2:
            raise ValueError(f"{cap.name}: a MIM needs two nodes")
        if not nodes & {TOP, LSB_NODE}:
            continue
        if nodes == {TOP, LSB_NODE}:
            kind, index = "bridge", 0
            bridge_count += 1
        elif TOP in nodes:
            (bottom,) = nodes - {TOP}
            unit = _index(bottom, "BM")
            if unit is None or not 0 <= unit < MSB_UNITS or unit in msb_seen:
                raise ValueError(f"{cap.name}: bottom plate {bottom} is no MSB unit's")
            msb_seen.add(unit)
            kind, index = "msb", unit
        else:
            (bottom,) = nodes - {LSB_NODE}
            bit = _index(bottom, "BL")
            if bottom == "BT":
                kind, index = "term", 0
                term_count += 1
            elif bit is not None and 0 <= bit < LSB_BITS:
                kind, index = "lsb", bit
                lsb_count[bit] += 1
            else:
                raise ValueError(f"{cap.name}: bottom plate {bottom} is no LSB group's")
        values.append(mim.capacitance(cap.width, cap.length))
        sigmas.append(mim.sigma(cap.width, cap.length))
        role.append((kind, index))
    if len(msb_seen) != MSB_UNITS:
        raise ValueError(f"{len(msb_seen)} MSB units found, the array has {MSB_UNITS}")
    if bridge_count != 1:
        raise ValueError(f"{bridge_count} bridge capacitors found")
    if any(count == 0 for count in lsb_count):
        raise ValueError(f"an LSB group is empty ({lsb_count} units, bit 0 first)")
    if term_count > 1:
        raise ValueError(f"{term_count} terminating units found")
    found = couplings(capacitors)
    wiring = [("bridge", 0, TOP, found.bridge)] if found.bridge else []
    for net, (on_top, on_lsb) in sorted(found.nets.items()):
        kind, index = bottom_plate(net)
        wiring += [(kind, index, TOP, on_top), (kind, index, LSB_NODE, on_lsb)]
    return ArrayNetlist(np.array(values), np.array(sigmas), role, found.top_stray,
                        found.lsb_stray, wiring)


def dnl_spread(netlist, count=10_000, seed=1, coverage=0.9987, chunk=1000):
    """Worst |DNL| over all codes that the given share of drawn arrays stays within."""
    worst_per_array = []
    rng_seeds = np.random.SeedSequence(seed).spawn((count + chunk - 1) // chunk)
    remaining = count
    for child in rng_seeds:
        size = min(chunk, remaining)
        array = netlist.draw(size, np.random.default_rng(child))
        worst_per_array.append(np.abs(dnl(array.levels())).max(axis=-1))
        remaining -= size
    worst_per_array = np.concatenate(worst_per_array)
    return float(np.quantile(worst_per_array, coverage)), worst_per_array


# Channel

@dataclass
class FrontEnd:
    """Amplifier and DAC as seen at VOUT."""
    transresistance: float    # Ohm, from the sensor current to VOUT
    unit_current: float       # A, one ZeroAdj step
    offset: float             # V, VOUT - VREFA with no net current
    time_constant: float      # s, settling after the reset switch opens

    def settled(self, sensor_current, zero_adjust, vrefa=design.VREFA):
        return vrefa + self.offset - self.transresistance * (sensor_current - zero_adjust * self.unit_current)

    def at(self, start, final, elapsed):
        """VOUT a time after the reset switch opens, from the follower level start."""
        return final + (start - final) * np.exp(-elapsed / self.time_constant)


def successive_approximation(array, vin, refp=design.REFP, refn=design.REFN, offset=0.0):
    """Code of one input: keep each trial bit while VOUT lies above the trial level.

    The comparator's offset (TOP side positive) moves every level by -offset over the
    array's attenuation.
    """
    shift = -offset / array.attenuation()
    code = 0
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        level = refn + (refp - refn) * array.levels([trial])[0] + shift
        if vin > level:
            code = trial
    return code


@dataclass
class Channel:
    front: FrontEnd
    array: SplitArray
    comparator_offset: float    # V at TOP
    noise_rms: float            # V at VOUT, .noise estimate

    def first_code(self, sensor_current, zero_adjust, vrefa=design.VREFA, refp=design.REFP,
                   refn=design.REFN):
        """First code after wake-up: VOUT at the hold instant, then the conversion."""
        tracking = (design.HOLD_CYCLE - design.RELEASE_CYCLE) * design.CLOCK_PERIOD
        final = self.front.settled(sensor_current, zero_adjust, vrefa)
        vout = self.front.at(vrefa + self.front.offset, final, tracking)
        return successive_approximation(self.array, vout, refp, refn, self.comparator_offset), vout

    def noise_lsb(self, refp=design.REFP, refn=design.REFN):
        return self.noise_rms / ((refp - refn) / CODES)
