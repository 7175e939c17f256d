"""Model of the metia channel, per range, with parameters from block runs.

Every block is a half circuit of the differential channel. The core is a shunt-feedback
stage (a transconductor g_m with output resistance R_o, feedback R_f || C_f, input and output
capacitance), the post amplifier and the followers are gain stages with one pole. The
channel's transimpedance is the product of the three.
"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
RANGES = ("sens", "over")
BENCH_PHOTODIODE = 1e-12       # photodiode capacitance of every bench
NOISE_BAND = (1e3, 50e6)       # integration band of the input noise
COMPRESSION_DB = 1.0           # overload full scale: pulse transimpedance down by this
REFERENCE_HZ = 1e6             # transimpedance and bandwidth reference


class ModelError(Exception):
    pass


def kelvin(celsius):
    return celsius + ZERO_CELSIUS


# SHUNT-FEEDBACK CORE

@dataclass(frozen=True)
class Core:
    r_f: float        # feedback resistance
    c_f: float        # feedback capacitance, switches and cross capacitors included
    g_m: float        # pair transconductance, degeneration included
    r_o: float        # output resistance, shunt load included
    c_in: float       # input capacitance, bench photodiode included
    c_out: float      # output capacitance, post amplifier input included

    @property
    def loop_gain(self):
        return self.g_m * self.r_o

    def z_dc(self):
        a = self.loop_gain
        return (a * self.r_f - self.r_o) / (1 + a)

    def input_pole_hz(self):
        return 1 / (2 * math.pi * self.r_f * self.c_in)

    def output_pole_hz(self):
        return 1 / (2 * math.pi * parallel(self.r_o, self.r_f) * self.c_out)

    def with_photodiode(self, capacitance):
        return replace(self, c_in=self.c_in - BENCH_PHOTODIODE + capacitance)

    def z(self, frequency):
        """Transimpedance of the half circuit, output over input current (inverting, so as a magnitude)."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        y_f = 1 / self.r_f + s * self.c_f
        y_in = s * self.c_in
        y_out = 1 / self.r_o + s * self.c_out
        return (self.g_m - y_f) / ((y_in + y_f) * (y_out + y_f) + y_f * (self.g_m - y_f))


def parallel(first, second):
    return first * second / (first + second)


def core_from_ports(frequency, z_matrix, low_hz=100e3, high_hz=10e6):
    """Core parameters from its two-port impedance matrix, half circuit.

    z_matrix[k] is [[v_in/i_in, v_in/i_out], [v_out/i_in, v_out/i_out]] at frequency[k].
    Conductances are read at low_hz and capacitances at high_hz from Y = Z^-1, where
    y12 = -(1/R_f + s C_f), y21 = g_m + y12, y11 + y12 = s C_in, y22 + y12 = 1/R_o + s C_out.
    """
    frequency = np.asarray(frequency, dtype=float)
    z_matrix = np.asarray(z_matrix, dtype=complex)
    if z_matrix.shape != (frequency.size, 2, 2):
        raise ModelError(f"impedance matrix of shape {z_matrix.shape} for {frequency.size} frequencies")
    y_low = np.linalg.inv(at_point(frequency, z_matrix, low_hz))
    y_high = np.linalg.inv(at_point(frequency, z_matrix, high_hz))
    omega = 2 * math.pi * high_hz

    core = Core(
        r_f=-1 / y_low[0, 1].real,
        c_f=-y_high[0, 1].imag / omega,
        g_m=(y_low[1, 0] - y_low[0, 1]).real,
        r_o=1 / (y_low[1, 1] + y_low[0, 1]).real,
        c_in=(y_high[0, 0] + y_high[0, 1]).imag / omega,
        c_out=(y_high[1, 1] + y_high[0, 1]).imag / omega,
    )
    for name in ("r_f", "g_m", "r_o", "c_in", "c_out"):
        if not getattr(core, name) > 0:
            raise ModelError(f"core {name} = {getattr(core, name):.4g} is not positive")
    if core.loop_gain <= 1:
        raise ModelError(f"core loop gain g_m R_o = {core.loop_gain:.3g}, no shunt feedback")
    return core


def at_point(frequency, values, target):
    """The sweep point at target, which must be on the sweep within 1 %."""
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(frequency[index] / target - 1) > 0.01:
        raise ModelError(f"no sweep point at {target:g} Hz")
    return values[index]


# GAIN STAGES

@dataclass(frozen=True)
class Stage:
    gain: float       # low-frequency voltage gain
    pole_hz: float

    def h(self, frequency):
        return self.gain / (1 + 1j * np.asarray(frequency, dtype=float) / self.pole_hz)


def stage_from_transfer(frequency, transfer, low_hz=100e3, pole_fit_hz=100e6):
    """Gain at low_hz and the pole that gives the phase at pole_fit_hz."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    low = at_point(frequency, transfer, low_hz)
    gain = abs(low)
    phase = np.angle(at_point(frequency, transfer, pole_fit_hz) * np.sign(low.real))
    if not -math.pi / 2 < phase < 0:
        raise ModelError(f"phase {math.degrees(phase):.3g} deg at {pole_fit_hz:g} Hz, no pole to fit")
    if not gain > 0:
        raise ModelError("stage without gain")
    return Stage(gain=gain, pole_hz=pole_fit_hz / math.tan(-phase))


# NOISE

@dataclass(frozen=True)
class CoreNoise:
    flicker: float       # K of the flicker current, K/f in A^2/Hz
    excess: float        # white current noise of the loads and shunt load, A^2/Hz
    voltage: float       # pair's input voltage noise, differential, V^2/Hz

    def density(self, core, frequency, celsius):
        """Input-referred current noise of the core, A^2/Hz."""
        frequency = np.asarray(frequency, dtype=float)
        return (self.flicker / frequency + feedback_noise(core, celsius) + self.excess
                + self.voltage * input_admittance_squared(core, frequency))


def feedback_noise(core, celsius):
    """R_f of both sides, A^2/Hz at the input."""
    return 2 * 4 * BOLTZMANN * kelvin(celsius) / core.r_f


def input_admittance_squared(core, frequency):
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return (1 / core.r_f) ** 2 + (omega * (core.c_in + core.c_f)) ** 2


def core_noise_from_spectrum(core, frequency, density, celsius):
    """Flicker, excess and pair terms fitted to the core block's input noise (A/sqrt(Hz))."""
    frequency, density = checked_spectrum(frequency, density)
    rest = density ** 2 - feedback_noise(core, celsius)
    basis = np.column_stack([1 / frequency, np.ones_like(frequency), input_admittance_squared(core, frequency)])
    weights = 1 / density ** 2
    terms, _ = nnls(basis * weights[:, None], rest * weights)
    return CoreNoise(*map(float, terms))


@dataclass(frozen=True)
class VoltageNoise:
    flicker: float       # K/f in V^2/Hz
    white: float         # V^2/Hz

    def density(self, frequency):
        return self.flicker / np.asarray(frequency, dtype=float) + self.white


def voltage_noise_from_spectrum(frequency, density):
    """Flicker and white terms fitted to a stage's input noise (V/sqrt(Hz))."""
    frequency, density = checked_spectrum(frequency, density)
    basis = np.column_stack([1 / frequency, np.ones_like(frequency)])
    weights = 1 / density ** 2
    terms, _ = nnls(basis * weights[:, None], density ** 2 * weights)
    return VoltageNoise(*map(float, terms))


def checked_spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 3 or frequency.shape != density.shape:
        raise ModelError("noise spectrum with fewer than 3 points or unequal vectors")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise ModelError("noise spectrum with a zero, negative or non-finite density")
    return frequency, density


# COMPRESSION

@dataclass(frozen=True)
class Compression:
    """Rapp's law, y = g x / (1 + (g |x| / y_sat)^(2p))^(1/(2p))."""
    gain: float
    saturation: float
    smoothness: float

    def y(self, x):
        x = np.asarray(x, dtype=float)
        ratio = np.abs(self.gain * x / self.saturation) ** (2 * self.smoothness)
        return self.gain * x / (1 + ratio) ** (1 / (2 * self.smoothness))


def compression_from_transfer(x, y):
    """Rapp's law fitted to a DC transfer, from its zero up to its largest output.

    x starts at the operating point and y rises with it; beyond its peak a block folds
    back, which no compression law describes.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 5 or x.shape != y.shape or not np.all(np.isfinite(y)):
        raise ModelError("DC transfer with fewer than 5 points or unusable values")
    if np.any(np.diff(x) <= 0) or x[0] != 0:
        raise ModelError("DC transfer must start at 0 and increase")
    y = y - y[0]
    end = int(np.argmax(y)) + 1
    if end < 5:
        raise ModelError("DC transfer falls or folds back within its first 5 points")
    x, y = x[:end], y[:end]

    # fitted on both axes scaled to 1
    x_scale, y_scale = x[-1], y[-1]
    u, v = x / x_scale, y / y_scale

    def residual(parameters):
        return Compression(*parameters).y(u) - v

    start = (v[1] / u[1], 1.2, 2.0)
    fit = least_squares(residual, start, bounds=([1e-6, 1e-3, 0.3], [np.inf, np.inf, 50.0]))
    if not fit.success:
        raise ModelError(f"compression fit failed: {fit.message}")
    gain, saturation, smoothness = fit.x
    return Compression(float(gain * y_scale / x_scale), float(saturation * y_scale), float(smoothness))


# CHANNEL

@dataclass(frozen=True)
class Range:
    core: Core
    noise: CoreNoise


@dataclass(frozen=True)
class Channel:
    ranges: dict            # range name to Range
    postamp: Stage
    outbuf: Stage
    postamp_noise: VoltageNoise
    outbuf_noise: VoltageNoise
    celsius: float

    def z(self, name, frequency, photodiode=BENCH_PHOTODIODE):
        core = self.ranges[name].core.with_photodiode(photodiode)
        return core.z(frequency) * self.postamp.h(frequency) * self.outbuf.h(frequency)

    def z_reference(self, name):
        return abs(complex(self.z(name, REFERENCE_HZ)))

    def bandwidth_hz(self, name, photodiode=BENCH_PHOTODIODE, highest=10e9):
        """First -3 dB point above the reference frequency."""
        level = abs(complex(self.z(name, REFERENCE_HZ, photodiode))) / math.sqrt(2)
        grid = np.geomspace(REFERENCE_HZ, highest, 400)
        magnitude = np.abs(self.z(name, grid, photodiode))
        below = np.nonzero(magnitude < level)[0]
        if below.size == 0:
            raise ModelError(f"{name}: no -3 dB point below {highest:g} Hz")
        index = below[0]
        if index == 0:
            raise ModelError(f"{name}: already 3 dB down at the reference frequency")
        return brentq(lambda f: abs(complex(self.z(name, f, photodiode))) - level, grid[index - 1], grid[index])

    def noise_density(self, name, frequency):
        """Input-referred current noise of the channel, A^2/Hz."""
        core = self.ranges[name].core
        z_core = np.abs(core.z(frequency))
        gain = np.abs(self.postamp.h(frequency))
        return (self.ranges[name].noise.density(core, frequency, self.celsius)
                + self.postamp_noise.density(frequency) / z_core ** 2
                + self.outbuf_noise.density(frequency) / (z_core * gain) ** 2)

    def noise_rms(self, name, band=NOISE_BAND, points=400):
        frequency = np.geomspace(band[0], band[1], points)
        density = self.noise_density(name, frequency)
        return math.sqrt(float(np.trapezoid(density, frequency)))


# OVERLOAD FULL SCALE

@dataclass(frozen=True)
class LargeSignal:
    core: Compression       # photocurrent to core output, overload range
    postamp: Compression
    outbuf: Compression

    def output(self, current):
        return self.outbuf.y(self.postamp.y(self.core.y(current)))

    def compression_db(self, current):
        """Pulse transimpedance at this peak against its small-signal value, positive when compressed."""
        small = self.core.gain * self.postamp.gain * self.outbuf.gain
        return -20 * math.log10(abs(float(self.output(current)) / current / small))

    def full_scale(self, highest=10e-3):
        """Peak photocurrent at which the pulse transimpedance is down by COMPRESSION_DB."""
        grid = np.geomspace(1e-7, highest, 400)
        compressed = np.array([self.compression_db(current) for current in grid])
        above = np.nonzero(compressed >= COMPRESSION_DB)[0]
        if above.size == 0:
            raise ModelError(f"compression stays under {COMPRESSION_DB} dB up to {highest * 1e6:g} uA")
        index = above[0]
        if index == 0:
            raise ModelError("compressed at the smallest current")
        return brentq(lambda current: self.compression_db(current) - COMPRESSION_DB, grid[index - 1], grid[index])


def dynamic_range_db(full_scale, noise_rms):
    """Overload full scale (peak) over the sensitive range's integrated noise (rms)."""
    if not (full_scale > 0 and noise_rms > 0):
        raise ModelError("dynamic range needs a positive full scale and noise")
    return 20 * math.log10(full_scale / noise_rms)


# OFFSET

@dataclass(frozen=True)
class Mismatch:
    """The kit's Pelgrom figures of one MOS type: sigma of one device at 1 um^2."""
    vt: float            # V um
    beta: float          # relative, um


@dataclass(frozen=True)
class Device:
    width: float         # m, fingers summed
    length: float        # m
    g_m: float
    i_d: float

    def area_um2(self):
        return self.width * self.length * 1e12


def pair_sigma(device, vt_figure, beta_figure):
    """Sigma of the gate-source voltage difference of two matched devices."""
    root_area = math.sqrt(device.area_um2())
    return math.sqrt(2) * math.hypot(vt_figure / root_area, beta_figure / root_area * device.i_d / device.g_m)


def current_sigma(device, vt_figure, beta_figure):
    """Sigma of the drain current difference of two matched devices."""
    root_area = math.sqrt(device.area_um2())
    return math.sqrt(2) * math.hypot(device.g_m * vt_figure / root_area, device.i_d * beta_figure / root_area)


def resistor_sigma(width, length, figure):
    """Relative sigma of the difference of two matched resistors."""
    return math.sqrt(2) * figure / math.sqrt(width * length * 1e12)


@dataclass(frozen=True)
class OffsetBudget:
    """Matched pairs of the signal path, each side's device with its op point."""
    core_pair: Device
    core_load: Device
    core_tail: Device
    postamp_pair: Device
    postamp_tail: Device
    postamp_bleed: Device
    postamp_load: tuple          # width, length of each load resistor, m
    postamp_load_drop: float     # V across each load resistor
    postamp_degeneration: float  # source resistor, Ohm
    follower: Device
    sink: Device
    nmos: Mismatch
    pmos: Mismatch
    resistor: float              # relative sheet resistance sigma of one rppd at 1 um^2, um


def core_degeneration(channel):
    """Source resistor of the core's pair, from the two ranges' transconductance.

    The source switch shorts it in the sensitive range, so g_m(over) = g_m / (1 + g_m R_s / 2).
    """
    g_sens = channel.ranges["sens"].core.g_m
    g_over = channel.ranges["over"].core.g_m
    return max(0.0, 2 * (1 / g_over - 1 / g_sens))


def offset_sigma(channel, name, budget):
    """Sigma of the differential output offset, V."""
    core = channel.ranges[name].core
    n, p = budget.nmos, budget.pmos
    source_resistor = core_degeneration(channel) if name == "over" else 0.0

    core_input = math.hypot(
        pair_sigma(budget.core_pair, n.vt, n.beta),
        current_sigma(budget.core_load, p.vt, p.beta) / core.g_m,
        current_sigma(budget.core_tail, n.vt, n.beta) * source_resistor / 2)
    core_output = core_input * core.loop_gain / (1 + core.loop_gain)

    postamp_input = math.hypot(
        pair_sigma(budget.postamp_pair, n.vt, n.beta),
        current_sigma(budget.postamp_tail, n.vt, n.beta) * budget.postamp_degeneration / 2)
    load_current = budget.postamp_pair.i_d - budget.postamp_bleed.i_d
    if not load_current > 0:
        raise ModelError("post amplifier load carries no current")
    load_resistance = budget.postamp_load_drop / load_current
    postamp_output = math.hypot(
        resistor_sigma(*budget.postamp_load, budget.resistor) * budget.postamp_load_drop,
        current_sigma(budget.postamp_bleed, p.vt, p.beta) * load_resistance)

    follower = math.hypot(
        pair_sigma(budget.follower, n.vt, n.beta),
        current_sigma(budget.sink, n.vt, n.beta) / budget.follower.g_m)

    buffer_gain = channel.outbuf.gain
    return math.sqrt((buffer_gain * channel.postamp.gain) ** 2 * (core_output ** 2 + postamp_input ** 2)
                     + (buffer_gain * postamp_output) ** 2 + (buffer_gain * follower) ** 2)


def channel_from_saved(saved):
    """The Channel that the model bench wrote to model.json."""
    try:
        record = saved["channel"]
        ranges = {name: Range(core=Core(**item["core"]), noise=CoreNoise(**item["noise"]))
                  for name, item in record["ranges"].items()}
        channel = Channel(ranges=ranges, postamp=Stage(**record["postamp"]), outbuf=Stage(**record["outbuf"]),
                          postamp_noise=VoltageNoise(**record["postamp_noise"]),
                          outbuf_noise=VoltageNoise(**record["outbuf_noise"]), celsius=float(record["celsius"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"saved model is incomplete or garbled ({error!r})") from error
    if set(ranges) != set(RANGES):
        raise ModelError(f"saved model holds ranges {sorted(ranges)}, expected {list(RANGES)}")
    return channel


# AMBIENT-LIGHT REJECTION

AMBIENT = 50e-6                # ambient at which the high-pass corner is compared
HIGH_PASS_Z_HZ = 1e3           # Z(0) of the channel, read well above f_HP's loop and below its poles


@dataclass(frozen=True)
class AmbientLoop:
    g_int: float            # integrator current per volt of outp - outn, sense divider included
    c_int: float            # capacitance at the integrator node
    g_src: float            # inp source's g_m at the ambient

    def high_pass_hz(self, z0):
        """f_HP = Z(0) g_m,int g_m,src / (2 pi C_int) for a channel of low-frequency transimpedance z0."""
        return abs(z0) * self.g_int * self.g_src / (2 * math.pi * self.c_int)


def source_at(gate, current, wanted):
    """Gate voltage and g_m of the inp source where a DC sweep of its gate gives the wanted current.

    current is the source's output current, positive, over a sweep of gate; g_m is the
    slope of the sweep step that holds the wanted current.
    """
    gate, current = np.asarray(gate, dtype=float), np.asarray(current, dtype=float)
    if gate.size < 3 or gate.shape != current.shape:
        raise ModelError("source sweep needs three or more points of gate and current")
    if not current.min() < wanted < current.max():
        raise ModelError(f"source sweep spans {current.min() * 1e6:.3g} to {current.max() * 1e6:.3g} uA, "
                         f"not {wanted * 1e6:.3g} uA")
    # the source's leakage below a hundredth of the wanted current need not be monotonic
    conducting = current >= wanted / 100
    gate, current = gate[conducting], current[conducting]
    order = np.argsort(current)
    if np.any(np.diff(current[order]) <= 0) or np.any(np.diff(gate[order]) == 0) \
            or not (np.all(np.diff(gate[order]) > 0) or np.all(np.diff(gate[order]) < 0)):
        raise ModelError("source current is not monotonic over the sweep")
    voltage = float(np.interp(wanted, current[order], gate[order]))
    by_gate = np.argsort(gate)
    gate, current = gate[by_gate], current[by_gate]
    high = int(np.clip(np.searchsorted(gate, voltage), 1, gate.size - 1))
    slope = abs((current[high] - current[high - 1]) / (gate[high] - gate[high - 1]))
    return voltage, float(slope)


def integrator_from_ac(frequency, drive_current, cap_current, low_hz=10.0, cap_hz=1e3):
    """g_m,int and C_int of the integrator from two AC runs with its node held.

    drive_current: current into the held node per volt of outp - outn. cap_current: current
    into the node per volt applied to it, with the outputs quiet.
    """
    g_int = abs(complex(at_point(frequency, drive_current, low_hz)))
    admittance = complex(at_point(frequency, cap_current, cap_hz))
    c_int = abs(admittance.imag) / (2 * math.pi * cap_hz)
    if g_int <= 0 or c_int <= 0:
        raise ModelError(f"integrator without drive or capacitance (g_m,int {g_int:g} S, C_int {c_int:g} F)")
    return g_int, c_int
