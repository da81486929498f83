import math
from dataclasses import dataclass

# PHYSICAL CONSTANTS
BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
ZERO_CELSIUS = 273.15

# PHOTODIODE
# The kit's sky130_fd_pr__pnp_05v5_W0p68L0p68_model card, collector-base junction
# (the n-well to substrate diode) and the leakage terms of its Gummel-Poon model.
CELLS = 64
CJC = 6.255e-15
VJC = 0.54
MJC = 0.24
PNP_TNOM = 30.0
ISC = 1.2e-15
NC = 1.003
XTI = 1.1
XTB = 2.2132
EG = 1.2

# Follower gate, reset drain and the photodiode floor's source at pd, 27.7 to 32.5 fF
# from 1.7 V down to 0.9 V of reverse bias in an AC run of one quadrant at tt, so the mean
# is taken as fixed.
EXTRA_CAPACITANCE = 29.5e-15

# Magic's sky130A rules also extract the n-well area under each cell to the substrate
# (120 aF/um2), which cjc above already holds: 50.4 fF from pd to VSS in one extracted quadrant.
# Every chain bench simulates that extraction, so its gain is about 13% below the IP's.
NWELL_CELL_CAPACITANCE = 0.79e-15

# FOLLOWER
# nfet_01v8_lvt at W 20 L 1 with bulk on VSS, EKV form with body effect.
# Parameters were fitted to the kit's model over 2.5 to 10 uA, gate 0.8 to 1.98 V
# and -20 to 85 C (rms error 1.2 mV in source voltage).
FOLLOWER_WIDTH = 20.0
FOLLOWER_LENGTH = 1.0
FOLLOWER_REFERENCE_TEMP = 27.0
MOBILITY_EXPONENT = -1.5


@dataclass(frozen=True)
class FollowerProcess:
    vt0: float          # V at 27 C, zero body bias
    vt0_tempco: float   # V/K
    gamma: float        # V^0.5
    phi: float          # V
    kp: float           # A/V^2
    early: float        # V


PROCESSES = {
    "tt": FollowerProcess(0.44710, -6.3183e-4, 0.36717, 0.92963, 2.3253e-4, 130.26),
    "ss": FollowerProcess(0.46789, -6.3046e-4, 0.36716, 0.92022, 2.3025e-4, 182.87),
    "ff": FollowerProcess(0.42645, -6.3354e-4, 0.36680, 0.93880, 2.3410e-4, 77.623),
}

# COLUMN AND READ CHAIN
COLUMN_CURRENT = 5e-6
GATE_DROP = 0.023       # gate pfet in the follower drain at 5 uA
CLAMP_RATIO = 0.85      # Cc/(Cc+Ch+Cx)
BUS_SHARING = 0.96
CLAMP_CAPACITANCE = 7e-12
HOLD_CAPACITANCE = 1e-12

# FRAME
CYCLE = 50e-9
RELEASE_TO_REFERENCE = 2 * CYCLE
INTEGRATION = 100 * CYCLE

# Full scale is set at ss_hot on the drawn array, 10 mV above the 420 mV aimed at, so that buffer
# gain and charge injection do not eat the span. The 420 mV leaves 5% over the 400 mV linear
# swing there, and without the n-well term the same current stays inside the swing.
TARGET_OUTPUT_SPAN = 0.430


@dataclass(frozen=True)
class Corner:
    process: str
    supply: float
    temperature: float


CORNERS = {
    "tt": Corner("tt", 1.8, 27.0),
    "ss_cold": Corner("ss", 1.62, -20.0),
    "ss_hot": Corner("ss", 1.62, 85.0),
    "ff_hot": Corner("ff", 1.98, 85.0),
}


def _finite(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _kelvin(temperature):
    kelvin = _finite("temperature", temperature) + ZERO_CELSIUS
    if not -60.0 <= temperature <= 200.0:
        raise ValueError(f"temperature {temperature} C is outside -60 to 200 C")
    return kelvin


def thermal_voltage(temperature):
    return BOLTZMANN * _kelvin(temperature) / ELECTRON


def corner(name):
    if name not in CORNERS:
        raise ValueError(f"unknown corner {name!r}, expected one of {sorted(CORNERS)}")
    return CORNERS[name]


def process(name):
    if name not in PROCESSES:
        raise ValueError(f"unknown process {name!r}, expected one of {sorted(PROCESSES)}")
    return PROCESSES[name]


# JUNCTION CAPACITANCE

def _silicon_gap(kelvin):
    return 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108.0)


def junction_potential(temperature):
    """Built-in potential at temperature, by the SPICE junction temperature law."""
    kelvin = _kelvin(temperature)
    nominal = PNP_TNOM + ZERO_CELSIUS
    ratio = kelvin / nominal
    ut = BOLTZMANN * kelvin / ELECTRON
    return (VJC * ratio - 3.0 * ut * math.log(ratio)
            - _silicon_gap(nominal) * ratio + _silicon_gap(kelvin))


def zero_bias_capacitance(temperature):
    potential = junction_potential(temperature)
    return CJC * (1.0 + MJC * (4e-4 * (temperature - PNP_TNOM) + 1.0 - potential / VJC))


def junction_capacitance(reverse_bias, temperature=PNP_TNOM):
    """Capacitance of one quadrant's 64 junctions."""
    reverse_bias = _finite("reverse_bias", reverse_bias)
    if reverse_bias < 0.0:
        raise ValueError(f"reverse bias {reverse_bias} V is negative, the photodiode is never forward biased")
    potential = junction_potential(temperature)
    return CELLS * zero_bias_capacitance(temperature) / (1.0 + reverse_bias / potential) ** MJC


def pd_capacitance(reverse_bias, temperature=PNP_TNOM, drawn=False):
    """Capacitance of one quadrant's pd, with Magic's n-well term where drawn is set."""
    extra = EXTRA_CAPACITANCE + (CELLS * NWELL_CELL_CAPACITANCE if drawn else 0.0)
    return junction_capacitance(reverse_bias, temperature) + extra


def pd_charge(top, bottom, temperature=PNP_TNOM, steps=200, drawn=False):
    """Charge drawn from pd while it falls from top to bottom, by the trapezoid rule."""
    top, bottom = _finite("top", top), _finite("bottom", bottom)
    width = (top - bottom) / steps
    total = 0.5 * (pd_capacitance(top, temperature, drawn) + pd_capacitance(bottom, temperature, drawn))
    total += sum(pd_capacitance(bottom + k * width, temperature, drawn) for k in range(1, steps))
    return total * width


def pd_after(charge, top, temperature=PNP_TNOM, drawn=False):
    """pd level after the given charge has been drawn from top."""
    charge, top = _finite("charge", charge), _finite("top", top)
    low, high = 0.0, top
    if charge > pd_charge(top, low, temperature, drawn=drawn):
        return 0.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if pd_charge(top, middle, temperature, steps=60, drawn=drawn) > charge:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# DARK CURRENT

def dark_current(temperature):
    """Reverse leakage of one quadrant (isc term of the Gummel-Poon model)."""
    kelvin = _kelvin(temperature)
    nominal = PNP_TNOM + ZERO_CELSIUS
    ratio = kelvin / nominal
    saturation_ratio = ratio ** XTI * math.exp(EG * ELECTRON / BOLTZMANN * (1.0 / nominal - 1.0 / kelvin))
    return CELLS * ISC * ratio ** (-XTB) * saturation_ratio ** (1.0 / NC)


# FOLLOWER

def drain_current(gate, source, drain, temperature, params):
    """EKV drain current with the threshold and slope factor moved by the source-bulk voltage."""
    ut = thermal_voltage(temperature)
    root = math.sqrt(params.phi + max(source, -0.9 * params.phi))
    threshold = (params.vt0 + params.vt0_tempco * (temperature - FOLLOWER_REFERENCE_TEMP)
                 + params.gamma * (root - math.sqrt(params.phi)))
    slope = 1.0 + params.gamma / (2.0 * root)
    kp = params.kp * (_kelvin(temperature) / (FOLLOWER_REFERENCE_TEMP + ZERO_CELSIUS)) ** MOBILITY_EXPONENT
    specific = 2.0 * slope * kp * FOLLOWER_WIDTH / FOLLOWER_LENGTH * ut ** 2
    inversion = math.log1p(math.exp((gate - source - threshold) / (2.0 * slope * ut))) ** 2
    return specific * inversion * (1.0 + (drain - source) / params.early)


def column_level(pd, supply, temperature, process_name, current=COLUMN_CURRENT):
    """Follower source voltage for a gate at pd and the sink current."""
    pd, supply = _finite("pd", pd), _finite("supply", supply)
    params = process(process_name)
    drain = supply - GATE_DROP
    low, high = -0.5, pd
    for _ in range(80):
        middle = 0.5 * (low + high)
        if drain_current(pd, middle, drain, temperature, params) < current:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def follower_small_signal(pd, supply, temperature, process_name, current=COLUMN_CURRENT):
    """gm, gmb and gds at the operating point, by central differences of the drain current."""
    params = process(process_name)
    source = column_level(pd, supply, temperature, process_name, current)
    drain = supply - GATE_DROP
    step = 1e-4

    def current_at(gate, source_level, drain_level, bulk):
        return drain_current(gate - bulk, source_level - bulk, drain_level - bulk, temperature, params)

    gm = (current_at(pd + step, source, drain, 0.0) - current_at(pd - step, source, drain, 0.0)) / (2 * step)
    gmb = (current_at(pd, source, drain, step) - current_at(pd, source, drain, -step)) / (2 * step)
    gds = (current_at(pd, source, drain + step, 0.0) - current_at(pd, source, drain - step, 0.0)) / (2 * step)
    return gm, gmb, gds


def follower_gain(pd, supply, temperature, process_name):
    gm, gmb, gds = follower_small_signal(pd, supply, temperature, process_name)
    return gm / (gm + gmb + gds)


# FRAME TRANSFER

@dataclass(frozen=True)
class Frame:
    pd_reference: float
    pd_signal: float
    column_reference: float
    column_signal: float

    @property
    def pd_span(self):
        return self.pd_reference - self.pd_signal

    @property
    def column_span(self):
        return self.column_reference - self.column_signal

    @property
    def output_span(self):
        return CLAMP_RATIO * BUS_SHARING * self.column_span


def frame(photocurrent, corner_name, drawn=False):
    """pd and column at the reference and signal samples for a steady photocurrent."""
    photocurrent = _finite("photocurrent", photocurrent)
    if photocurrent < 0.0:
        raise ValueError(f"photocurrent {photocurrent} A is negative")
    point = corner(corner_name)
    current = photocurrent + dark_current(point.temperature)
    pd_reference = pd_after(current * RELEASE_TO_REFERENCE, point.supply, point.temperature, drawn)
    pd_signal = pd_after(current * INTEGRATION, pd_reference, point.temperature, drawn)
    return Frame(pd_reference, pd_signal,
                 column_level(pd_reference, point.supply, point.temperature, point.process),
                 column_level(pd_signal, point.supply, point.temperature, point.process))


def full_scale_current(corner_name="ss_hot", output_span=TARGET_OUTPUT_SPAN):
    """Photocurrent whose frame on the drawn array gives the wanted output span at the corner."""
    output_span = _finite("output_span", output_span)
    if not 0.0 < output_span < 1.0:
        raise ValueError(f"output span {output_span} V is outside 0 to 1 V")
    low, high = 0.0, 200e-9
    for _ in range(50):
        middle = 0.5 * (low + high)
        if frame(middle, corner_name, drawn=True).output_span < output_span:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# CONVERSION GAIN

def conversion_gain_pd(reverse_bias, temperature=PNP_TNOM, drawn=False):
    """Volts per electron at pd."""
    return ELECTRON / pd_capacitance(reverse_bias, temperature, drawn)


def conversion_gain_column(reverse_bias, supply, temperature, process_name):
    return conversion_gain_pd(reverse_bias, temperature) * follower_gain(reverse_bias, supply, temperature, process_name)


# NOISE

def ktc_noise(capacitance, temperature):
    capacitance = _finite("capacitance", capacitance)
    if capacitance <= 0.0:
        raise ValueError(f"capacitance {capacitance} F must be positive")
    return math.sqrt(BOLTZMANN * _kelvin(temperature) / capacitance)


def shot_noise_electrons(current, time):
    current, time = _finite("current", current), _finite("time", time)
    if current < 0.0 or time < 0.0:
        raise ValueError("shot noise needs a non-negative current and time")
    return math.sqrt(current * time / ELECTRON)


@dataclass(frozen=True)
class Noise:
    reset_pd: float         # cancelled by double sampling
    dark_shot: float
    photon_shot: float
    clamp: float
    hold: float

    @property
    def dark_total(self):
        return math.sqrt(self.dark_shot ** 2 + self.clamp ** 2 + self.hold ** 2)


def output_noise(photocurrent, corner_name, drawn=False):
    """Output-referred rms noise terms of one frame, in volts."""
    point = corner(corner_name)
    result = frame(photocurrent, corner_name, drawn)
    bias = 0.5 * (result.pd_reference + result.pd_signal)
    capacitance = pd_capacitance(bias, point.temperature, drawn)
    to_output = follower_gain(bias, point.supply, point.temperature, point.process) * CLAMP_RATIO * BUS_SHARING
    per_electron = ELECTRON / capacitance * to_output
    return Noise(
        reset_pd=ktc_noise(capacitance, point.temperature) * to_output,
        dark_shot=shot_noise_electrons(dark_current(point.temperature), INTEGRATION) * per_electron,
        photon_shot=shot_noise_electrons(photocurrent, INTEGRATION) * per_electron,
        clamp=ktc_noise(CLAMP_CAPACITANCE, point.temperature) * BUS_SHARING,
        hold=ktc_noise(HOLD_CAPACITANCE, point.temperature),
    )


# DESIGN POINT

def design_point():
    full_scale = full_scale_current()
    rows = []
    for name, point in CORNERS.items():
        dark = frame(0.0, name, drawn=True)
        bright = frame(full_scale, name, drawn=True)
        own = frame(full_scale, name)
        noise = output_noise(full_scale, name, drawn=True)
        middle = 0.5 * (bright.pd_reference + bright.pd_signal)
        rows.append({
            "corner": name,
            "column_top": dark.column_reference,
            "column_bottom": bright.column_signal,
            "pd_span": bright.pd_span,
            "column_span": bright.column_span,
            "output_span": bright.output_span,
            "own_column_bottom": own.column_signal,
            "own_output_span": own.output_span,
            "gain": follower_gain(middle, point.supply, point.temperature, point.process),
            "capacitance": pd_capacitance(middle, point.temperature, drawn=True),
            "uv_per_electron_pd": 1e6 * conversion_gain_pd(middle, point.temperature, drawn=True),
            "dark_current": dark_current(point.temperature),
            "dark_noise": noise.dark_total,
            "photon_noise": noise.photon_shot,
        })
    return full_scale, rows


def main():
    full_scale, rows = design_point()
    print(f"full-scale photocurrent {full_scale * 1e9:.2f} nA "
          f"({TARGET_OUTPUT_SPAN * 1e3:.0f} mV output span at ss_hot on the drawn array)")
    print(f"junction at 1 V reverse bias, 30 C: {junction_capacitance(1.0) / CELLS * 1e15:.3f} fF a cell")
    print("drawn array, with Magic's n-well term; 'own' columns without it")
    header = ("corner", "col top V", "col bot V", "pd span mV", "col span mV", "out span mV",
              "own col V", "own out mV", "gain", "C_pd fF", "uV/e pd", "dark pA", "dark uV", "photon uV")
    print(" ".join(f"{title:>11}" for title in header))
    for row in rows:
        print(" ".join(f"{value:>11}" for value in (
            row["corner"], f"{row['column_top']:.3f}", f"{row['column_bottom']:.3f}",
            f"{row['pd_span'] * 1e3:.0f}", f"{row['column_span'] * 1e3:.0f}", f"{row['output_span'] * 1e3:.0f}",
            f"{row['own_column_bottom']:.3f}", f"{row['own_output_span'] * 1e3:.0f}",
            f"{row['gain']:.3f}", f"{row['capacitance'] * 1e15:.0f}", f"{row['uv_per_electron_pd']:.3f}",
            f"{row['dark_current'] * 1e12:.2f}", f"{row['dark_noise'] * 1e6:.0f}",
            f"{row['photon_noise'] * 1e6:.0f}")))


if __name__ == "__main__":
    main()
