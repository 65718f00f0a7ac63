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
    """Capacitances in farads; the leading axis of each array may hold many draws."""
    msb: np.ndarray        # (..., 31) units on TOP, in thermometer order
    lsb: np.ndarray        # (..., 5) binary groups on LSBN, bit 0 first
    term: np.ndarray       # (...,) terminating unit on LSBN
    bridge: np.ndarray     # (...,) bridge between LSBN and TOP
    top_stray: float       # wiring from TOP to ground
    lsb_stray: float       # wiring from LSBN to ground

    def node_totals(self):
        c_top = self.msb.sum(axis=-1) + self.bridge + self.top_stray
        c_lsb = self.lsb.sum(axis=-1) + self.term + self.bridge + self.lsb_stray
        return c_top, c_lsb

    def levels(self, codes=None):
        """Trial level of each code as a share of REFP - REFN above REFN.

        Charge on TOP: C_L sum(Cm dVb) + Cb sum(Cl dVb) over det = C_T C_L - Cb^2,
        with every bottom plate sampled at VOUT and switched to REFP for a one.
        """
        codes = np.arange(CODES) if codes is None else np.asarray(codes)
        _, c_lsb = self.node_totals()
        msb_on = np.concatenate([np.zeros(self.msb.shape[:-1] + (1,)),
                                 np.cumsum(self.msb, axis=-1)], axis=-1)[..., codes >> LSB_BITS]
        bit_matrix = ((codes & (1 << LSB_BITS) - 1)[:, None] >> np.arange(LSB_BITS)) & 1
        lsb_on = self.lsb @ bit_matrix.T
        weight_on = np.asarray(c_lsb)[..., None] * msb_on + np.asarray(self.bridge)[..., None] * lsb_on
        return weight_on / np.asarray(self.sampled_weight())[..., None]

    def sampled_weight(self):
        """Weight of every plate that samples VOUT: C_L Msum + Cb (Lsum + Cterm)."""
        _, c_lsb = self.node_totals()
        return c_lsb * self.msb.sum(axis=-1) + self.bridge * (self.lsb.sum(axis=-1) + self.term)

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

def _index(net, prefix):
    match = re.fullmatch(rf"{prefix}\[?(\d+)\]?", net)
    return int(match.group(1)) if match else None


@dataclass
class ArrayNetlist:
    """The array's capacitors by role: nominal values and their relative sigmas."""
    values: np.ndarray      # F, one per MIM instance
    sigmas: np.ndarray      # relative, one per MIM instance
    role: list              # ("msb", unit), ("lsb", bit), ("term", 0) or ("bridge", 0)
    top_stray: float
    lsb_stray: float

    def array(self, values=None):
        values = self.values if values is None else values
        lead = values.shape[:-1]
        msb = np.zeros(lead + (MSB_UNITS,))
        lsb = np.zeros(lead + (LSB_BITS,))
        term = np.zeros(lead)
        bridge = np.zeros(lead)
        for column, (kind, index) in enumerate(self.role):
            if kind == "msb":
                msb[..., index] += values[..., column]
            elif kind == "lsb":
                lsb[..., index] += values[..., column]
            elif kind == "term":
                term = term + values[..., column]
            else:
                bridge = bridge + values[..., column]
        return SplitArray(msb, lsb, term, bridge, self.top_stray, self.lsb_stray)

    def draw(self, count, seed):
        """Arrays with each MIM drawn from its own Gaussian, as the kit's mismatch model."""
        rng = np.random.default_rng(seed)
        scale = 1.0 + self.sigmas * rng.standard_normal((count, len(self.values)))
        return self.array(self.values * scale)


def read_array(capacitors, mim):
    """Sort the CAPDAC's capacitors into the split array; anything unplaced fails."""
    values, sigmas, role = [], [], []
    top_stray = lsb_stray = 0.0
    msb_seen, lsb_count, term_count, bridge_count = set(), [0] * LSB_BITS, 0, 0
    for cap in capacitors:
        nodes = set(cap.nodes)
        if not cap.is_mim:
            if nodes == {TOP, GROUND}:
                top_stray += cap.value
            elif nodes == {LSB_NODE, GROUND}:
                lsb_stray += cap.value
            elif TOP in nodes or LSB_NODE in nodes:
                raise ValueError(f"{cap.name}: wiring between {cap.nodes} is not modelled")
            continue
        if len(cap.nodes) != 2:
            raise ValueError(f"{cap.name}: a MIM needs two nodes")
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
        elif LSB_NODE in nodes:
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
        else:
            continue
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
    return ArrayNetlist(np.array(values), np.array(sigmas), role, top_stray, lsb_stray)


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
