import math
from dataclasses import dataclass

import numpy as np

from model.pixel import (BOLTZMANN, CELLS, CYCLE, ELECTRON, INTEGRATION, NWELL_CELL_CAPACITANCE,
                         RELEASE_TO_REFERENCE, ZERO_CELSIUS)

QUADRANTS = (1, 2, 3, 4)

# KIT MATCHING CONSTANTS
# Threshold of sky130_fd_pr__nfet_01v8_lvt in V um over the root of the gate area, and the area
# mismatch of sky130_fd_pr__cap_mim_m3_1 over the root of its area in um2, from the kit's models.
FOLLOWER_THRESHOLD_MATCHING = 5.456e-3
MIM_MATCHING = 4.7e-3
MIM_DENSITY = 2e-15                  # F/um2

# CAPACITANCES THAT MAGIC COUNTS TWICE
# Magic's sky130A rules extract the n-well area under each pnp cell to the substrate (120 aF/um2)
# and metal4 over metal3 across each MIM unit (84 aF/um2). The kit's pnp model already holds the
# first as its junction cjc (the pixel model's n-well figure) and the cap_mim_m3_1 device the
# second. The MIM figure is the extracted col to X over Cc's six units.
MIM_UNIT_OVERLAP = 44e-15
COUPLING_UNITS = 6
HOLD_UNITS = 1
REFERENCE_UNITS = 10

STEPS_RELEASE = 20
STEPS_INTEGRATION = 400


class ModelError(ValueError):
    """A block result that the model cannot be built from, or a level outside what the blocks gave."""


def _array(name, values, count=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) < 2:
        raise ModelError(f"{name} needs at least two points")
    if count is not None and len(array) != count:
        raise ModelError(f"{name} has {len(array)} points, expected {count}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def _rising(name, values):
    if np.any(np.diff(values) <= 0):
        raise ModelError(f"{name} does not rise from point to point")
    return values


# LINE FIT

def line_fit(x, y):
    """Least-squares slope and intercept."""
    x = _array("x", x)
    y = _array("y", y, len(x))
    if np.ptp(x) == 0:
        raise ModelError("a line through points that share one abscissa")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def point_deviations_pct(x, y):
    """Deviation of every point from the least-squares line, in % of the span from the first to the last."""
    x = _array("x", x)
    y = _array("y", y, len(x))
    span = y[-1] - y[0]
    if span <= 0:
        raise ModelError(f"the signal does not grow over the levels (span {span:g})")
    slope, intercept = line_fit(x, y)
    return [float(value) for value in 100.0 * np.abs(y - (slope * x + intercept)) / span]


def deviation_pct(x, y):
    return max(point_deviations_pct(x, y))


def worst(values):
    """The largest value and its index."""
    values = list(values)
    if not values:
        raise ModelError("nothing to pick the worst of")
    index = max(range(len(values)), key=lambda k: values[k])
    return values[index], index


# PIXEL

@dataclass(frozen=True)
class Pixel:
    """One quadrant of the core at the levels of its DC sweep, and the charges of its control steps."""
    pd: np.ndarray               # V, rising
    column: np.ndarray           # V, follower source
    capacitance: np.ndarray      # F, at pd
    leakage: np.ndarray          # A, drawn from pd
    release_charge: float        # C put on pd as the reset gate opens
    floor_charge: float          # C put on pd from t_R to t_S as the floor bias steps down
    pd_clamped: np.ndarray       # V, rising, pd levels of the sweep with the clamp on
    column_clamped: np.ndarray   # V, follower source with the clamp on and the column floor high

    def __post_init__(self):
        pd = _rising("pd", _array("pd", self.pd))
        object.__setattr__(self, "pd", pd)
        for name in ("column", "capacitance", "leakage"):
            object.__setattr__(self, name, _array(name, getattr(self, name), len(pd)))
        _rising("column against pd", self.column)
        clamped = _rising("pd with the clamp on", _array("pd with the clamp on", self.pd_clamped))
        object.__setattr__(self, "pd_clamped", clamped)
        object.__setattr__(self, "column_clamped", _array("column with the clamp on", self.column_clamped, len(clamped)))
        if np.any(self.capacitance <= 0):
            raise ModelError("the photodiode capacitance is not positive at every level")
        for name in ("release_charge", "floor_charge"):
            value = getattr(self, name)
            if not math.isfinite(value) or abs(value) > 1e-13:
                raise ModelError(f"{name} {value:g} C is not the charge of a control step")

    def _swept(self, pd):
        """pd itself, if the sweep holds it: a level outside is never extrapolated."""
        low, high = float(np.min(pd)), float(np.max(pd))
        if low < self.pd[0] or high > self.pd[-1]:
            side, level = ("below", low) if low < self.pd[0] else ("above", high)
            raise ModelError(f"pd {level:.4f} V is {side} the swept range from {self.pd[0]:.3f} "
                             f"to {self.pd[-1]:.3f} V")
        return pd

    def column_at(self, pd):
        return np.interp(self._swept(pd), self.pd, self.column)

    def clamped_column_at(self, pd):
        if not self.pd_clamped[0] <= pd <= self.pd_clamped[-1]:
            raise ModelError(f"pd {pd:.4f} V is outside the sweep with the clamp on, "
                             f"{self.pd_clamped[0]:.3f} to {self.pd_clamped[-1]:.3f} V")
        return float(np.interp(pd, self.pd_clamped, self.column_clamped))

    def capacitance_at(self, pd):
        return np.interp(self._swept(pd), self.pd, self.capacitance)

    def leakage_at(self, pd):
        return np.interp(self._swept(pd), self.pd, self.leakage)

    def follower_slope(self, pd):
        """d col / d pd, below one by the body effect and the sink's output conductance."""
        middle = 0.5 * (self.pd[1:] + self.pd[:-1])
        return np.interp(pd, middle, np.diff(self.column) / np.diff(self.pd))

    def body_factor(self, pd):
        """1/slope - 1: what the back gate takes of the gate swing, as a share of the source swing."""
        return 1.0 / self.follower_slope(pd) - 1.0

    def discharge(self, top, photocurrent, time, steps):
        """pd after the photocurrent and the leakage have drawn on C(pd) for the given time (RK4)."""
        step = time / steps
        level = float(top)

        def rate(pd):
            return -(photocurrent + self.leakage_at(pd)) / self.capacitance_at(pd)

        for _ in range(steps):
            k1 = rate(level)
            k2 = rate(level + 0.5 * step * k1)
            k3 = rate(level + 0.5 * step * k2)
            k4 = rate(level + step * k3)
            level += step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        if level < self.pd[0]:
            raise ModelError(f"pd falls to {level:.3f} V, below the swept range from {self.pd[0]:.3f} V")
        return level


# CLAMP

@dataclass(frozen=True)
class Clamp:
    """Double-sampling clamp on its bus, from its own bench.

    The read transfer gives the bus's fall below its reference against the hold node's fall below
    it, at the bench's frames from dark up. The bus load holds the buffer's input, which is no
    linear capacitor, so the transfer is interpolated between frames and not taken as one ratio.
    """
    coupling: float              # X against the column after t_R, Cc/(Cc+Ch+Cx)
    draw: float                  # vcr against the column from release to t_R, feed open
    held_pedestal: float         # hold node below the bus reference with the column still, V
    held: np.ndarray             # hold node below the bus reference in each frame, V
    read: np.ndarray             # bus below its reference in the quadrant slot of each frame, V
    reference: float             # bus in the reference slot, V
    coupling_capacitance: float  # Cc, from the charge that the column gave, F

    def __post_init__(self):
        for name in ("coupling", "draw"):
            value = getattr(self, name)
            if not 0.0 < value < 1.0:
                raise ModelError(f"clamp {name} ratio {value:g} is outside 0 to 1")
        held = _rising("held level", _array("held level", self.held))
        object.__setattr__(self, "held", held)
        object.__setattr__(self, "read", _rising("read level", _array("read level", self.read, len(held))))
        if not 0.0 < self.hold < 1.0:
            raise ModelError(f"read sharing ratio {self.hold:g} is outside 0 to 1")
        if not self.coupling_capacitance > 0:
            raise ModelError(f"coupling capacitance {self.coupling_capacitance:g} F is not positive")
        if not self.reference > 0:
            raise ModelError(f"bus reference {self.reference:g} V is not positive")

    @property
    def hold(self):
        """Ch/(Ch+Cbus) as one ratio, the slope of the read transfer."""
        return line_fit(self.held, self.read)[0]

    @property
    def node_capacitance(self):
        """Cc + Ch + Cx, which the clamp switch sees as it opens."""
        return self.coupling_capacitance / self.coupling

    @property
    def hold_capacitance(self):
        """Ch with the switch junctions on X."""
        return self.node_capacitance - self.coupling_capacitance

    @property
    def bus_capacitance(self):
        return self.hold_capacitance * (1.0 / self.hold - 1.0)

    def held_signal(self, column_release, column_reference, column_signal):
        """Hold node below the bus reference at t_S.

        X is clamped to vcr, which the column pulls down through Cc from release to t_R while the
        feed is open, and X then falls with the column until t_S.
        """
        return (self.held_pedestal + self.coupling * (column_reference - column_signal)
                + self.draw * (column_release - column_reference))

    def bus_signal(self, held):
        """Reference slot minus quadrant slot on the bus."""
        if not self.held[0] <= held <= self.held[-1]:
            raise ModelError(f"hold level {held:.4f} V below the reference is outside the clamp bench's "
                             f"{self.held[0]:.4f} to {self.held[-1]:.4f} V")
        return float(np.interp(held, self.held, self.read))


# BUFFER

@dataclass(frozen=True)
class Buffer:
    """DC transfer of the output buffer as a follower into the pin load."""
    input: np.ndarray
    output: np.ndarray

    def __post_init__(self):
        level = _rising("buffer input", _array("buffer input", self.input))
        object.__setattr__(self, "input", level)
        object.__setattr__(self, "output", _rising("buffer output", _array("buffer output", self.output, len(level))))

    def output_at(self, level):
        if not self.input[0] <= level <= self.input[-1]:
            raise ModelError(f"bus level {level:.4f} V is outside the buffer's sweep from "
                             f"{self.input[0]:.3f} to {self.input[-1]:.3f} V")
        return float(np.interp(level, self.input, self.output))

    def gain(self, low, high):
        inside = (self.input >= low) & (self.input <= high)
        if inside.sum() < 2:
            raise ModelError(f"fewer than two buffer points from {low:.3f} to {high:.3f} V")
        return line_fit(self.input[inside], self.output[inside])[0]


# CHANNEL

@dataclass(frozen=True)
class Levels:
    pd_release: float
    pd_reference: float
    pd_signal: float
    column_release: float
    column_reference: float
    column_signal: float
    held_signal: float
    bus_signal: float
    pin_signal: float


@dataclass(frozen=True)
class Noise:
    clamp: float
    hold: float
    bus: float
    dark_shot: float
    photon_shot: float

    @property
    def dark(self):
        return math.sqrt(self.clamp ** 2 + self.hold ** 2 + self.bus ** 2 + self.dark_shot ** 2)

    @property
    def total(self):
        return math.sqrt(self.dark ** 2 + self.photon_shot ** 2)


@dataclass(frozen=True)
class Channel:
    pixel: Pixel
    clamp: Clamp
    buffer: Buffer
    supply: float
    temperature: float

    def levels(self, photocurrent):
        """Every node of one frame for a steady photocurrent.

        pd leaves the supply at release with the reset gate's charge, falls for two cycles to t_R,
        takes the floor bias step just after the clamp has opened, and falls on to t_S. Up to t_R
        the clamp is on, so the column stands on its clamped transfer, where the column floor's
        high tap lifts it, and the floor's step down after t_R reaches X as signal.
        """
        if photocurrent < 0:
            raise ModelError(f"photocurrent {photocurrent:g} A is negative")
        pixel = self.pixel
        pd_release = self.supply + pixel.release_charge / float(pixel.capacitance_at(self.supply))
        pd_reference = pixel.discharge(pd_release, photocurrent, RELEASE_TO_REFERENCE, STEPS_RELEASE)
        pd_floor = pd_reference + pixel.floor_charge / float(pixel.capacitance_at(pd_reference))
        pd_signal = pixel.discharge(pd_floor, photocurrent, INTEGRATION, STEPS_INTEGRATION)

        column = [pixel.clamped_column_at(self.supply), pixel.clamped_column_at(pd_reference),
                  float(pixel.column_at(pd_signal))]
        held = self.clamp.held_signal(*column)
        bus = self.clamp.bus_signal(held)
        reference = self.clamp.reference
        pin = self.buffer.output_at(reference) - self.buffer.output_at(reference - bus)
        return Levels(pd_release, pd_reference, pd_signal, *column, held, bus, pin)

    def signal(self, photocurrent):
        """Reference slot minus quadrant slot at the pin, V."""
        return self.levels(photocurrent).pin_signal

    def dark_level(self):
        return self.signal(0.0)

    def transfer(self, photocurrents):
        """Integrated charge and dark-subtracted pin signal at each photocurrent."""
        dark = self.dark_level()
        charges = np.array([current * INTEGRATION for current in photocurrents])
        return charges, np.array([self.signal(current) - dark for current in photocurrents])

    def gain(self, photocurrents):
        """Slope of pin signal against integrated charge, V/C."""
        return line_fit(*self.transfer(photocurrents))[0]

    def inl_pct(self, photocurrents):
        return deviation_pct(*self.transfer(photocurrents))

    @property
    def buffer_gain(self):
        """Small-signal gain of the buffer over the clamp bench's range below the reference."""
        return self.buffer.gain(self.clamp.reference - self.clamp.held[-1], self.clamp.reference)

    # NOISE
    # An estimate, because ngspice has no periodic noise analysis and its devices are silent in
    # transient. The sampled kT/C takes the capacitances that the clamp bench measured: Cc from the
    # column's charge, Cc + Ch + Cx from the coupling ratio and the bus from the read ratio. The
    # shot noise takes the model's gain. The follower, sink, buffer and vclamp noise is left to
    # the noise bench's .noise estimate.

    def noise(self, photocurrent, gain):
        """Output-referred rms noise terms of one frame, V."""
        kt = BOLTZMANN * (self.temperature + ZERO_CELSIUS)
        clamp = self.clamp
        hold_to_pin = clamp.hold * self.buffer_gain
        dark_charge = max(float(self.pixel.leakage_at(self.supply)), 0.0) * INTEGRATION
        return Noise(
            clamp=math.sqrt(kt / clamp.node_capacitance) * hold_to_pin,
            hold=math.sqrt(kt / clamp.hold_capacitance) * hold_to_pin,
            bus=math.sqrt(kt * clamp.bus_capacitance) / (clamp.bus_capacitance + clamp.hold_capacitance)
            * self.buffer_gain,
            dark_shot=math.sqrt(dark_charge * ELECTRON) * gain,
            photon_shot=math.sqrt(photocurrent * INTEGRATION * ELECTRON) * gain,
        )

    # GAIN MISMATCH
    # The kit's MOS cards carry a threshold mismatch only (their oxide and mobility terms are
    # commented out), so no current-factor mismatch is modelled. A threshold step on the follower
    # moves its transfer along pd. Cc and Ch carry the MIM area mismatch. The buffer is common to
    # all quadrants and cancels. Not estimated: the pnp junction capacitance (the kit's pnp
    # mismatch acts on bf and the saturation currents, never on cjc), the follower's gate
    # capacitance and the drawn pd wiring, for which no matching coefficient is cited, and the
    # sink's threshold, whose effect on the follower's slope the pixel bench does not give.

    def mismatch_terms(self, photocurrent, follower_area_um2):
        """Sigma of one quadrant's gain from each modelled source, as a share."""
        if follower_area_um2 <= 0:
            raise ModelError(f"follower gate area {follower_area_um2:g} um2 is not positive")
        levels = self.levels(photocurrent)
        span = levels.column_reference - levels.column_signal
        threshold = FOLLOWER_THRESHOLD_MATCHING / math.sqrt(follower_area_um2)
        shifted = [self.pixel.column_at(levels.pd_reference - step) - self.pixel.column_at(levels.pd_signal - step)
                   for step in (threshold, -threshold)]

        clamp = self.clamp
        coupling_sigma = MIM_MATCHING / math.sqrt(clamp.coupling_capacitance / MIM_DENSITY)
        hold_sigma = MIM_MATCHING / math.sqrt(clamp.hold_capacitance / MIM_DENSITY)
        hold_weight = (1.0 - clamp.hold) - clamp.coupling * clamp.hold_capacitance / clamp.coupling_capacitance
        return {
            "follower_threshold": float(abs(shifted[0] - shifted[1]) / (2 * span)),
            "coupling_capacitor": (1.0 - clamp.coupling) * coupling_sigma,
            "hold_capacitor": abs(hold_weight) * hold_sigma,
        }

    def gain_mismatch_pct(self, photocurrent, follower_area_um2):
        """Sigma of 100 (G1/mean(G2, G3, G4) - 1), the mismatch bench's figure, from the modelled sources."""
        terms = self.mismatch_terms(photocurrent, follower_area_um2)
        one = math.sqrt(sum(value ** 2 for value in terms.values()))
        return 100.0 * one * math.sqrt(1.0 + 1.0 / 3.0)


# WITHOUT THE DUPLICATED CAPACITANCES

def without_duplicates(channel, pd_capacitance=CELLS * NWELL_CELL_CAPACITANCE, unit_overlap=MIM_UNIT_OVERLAP):
    """The channel with the photodiode and every MIM unit less what Magic counts twice.

    The capacitances come from the model's own ratios: Cc and Cc + Ch + Cx from the coupling,
    the bus from the read share, and the node that the column draws on from release to t_R from
    the draw, which also holds the ten units of Cr. The read transfer is scaled by the change of
    the read share.
    """
    pixel, clamp = channel.pixel, channel.clamp
    capacitance = pixel.capacitance - pd_capacitance
    if np.any(capacitance <= 0) or pd_capacitance < 0 or unit_overlap < 0:
        raise ModelError(f"removing {1e15 * pd_capacitance:g} fF from pd and {1e15 * unit_overlap:g} fF "
                         "a MIM unit leaves no capacitance")

    coupling = clamp.coupling_capacitance - COUPLING_UNITS * unit_overlap
    hold = clamp.hold_capacitance - HOLD_UNITS * unit_overlap
    release_node = clamp.coupling_capacitance / clamp.draw
    release_node -= (COUPLING_UNITS + HOLD_UNITS + REFERENCE_UNITS) * unit_overlap
    share = hold / (hold + clamp.bus_capacitance)

    pixel = Pixel(pixel.pd, pixel.column, capacitance, pixel.leakage, pixel.release_charge, pixel.floor_charge,
                  pixel.pd_clamped, pixel.column_clamped)
    clamp = Clamp(coupling=coupling / (coupling + hold), draw=coupling / release_node,
                  held_pedestal=clamp.held_pedestal, held=clamp.held, read=clamp.read * share / clamp.hold,
                  reference=clamp.reference, coupling_capacitance=coupling)
    return Channel(pixel, clamp, channel.buffer, channel.supply, channel.temperature)


# AGAINST TRANSISTORS

def gain_error_pct(model, transistor):
    if transistor <= 0 or model <= 0:
        raise ModelError(f"gains must be positive, model {model:g} and transistors {transistor:g}")
    return 100.0 * abs(model / transistor - 1.0)


def quadrant_signals(readings, frame):
    """Reference slot minus quadrant slot of one frame, Q1 to Q4, V."""
    return [readings[f"{frame}_ref"] - readings[f"{frame}_q{quadrant}"] for quadrant in QUADRANTS]


def transistor_transfer(readings, levels, full_scale):
    """Charge and dark-subtracted signal at each level, the dark point first.

    Level k lights quadrant k in the graded frame, so each point is its own quadrant's signal less
    that quadrant's dark signal.
    """
    if len(levels) != len(QUADRANTS):
        raise ModelError(f"{len(levels)} levels for {len(QUADRANTS)} quadrants")
    if full_scale <= 0:
        raise ModelError(f"full-scale photocurrent {full_scale:g} A is not positive")
    dark = quadrant_signals(readings, "dark")
    lit = quadrant_signals(readings, "graded")
    charges = [0.0] + [level * full_scale * INTEGRATION for level in levels]
    signals = [0.0] + [light - offset for light, offset in zip(lit, dark)]
    return np.array(charges), np.array(signals)
