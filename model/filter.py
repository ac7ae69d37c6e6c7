"""Small-signal model of the slave and the master"""

from dataclasses import dataclass, field, replace

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CUTOFF_DROP_DB = 3.0103
REFERENCE_HZ = 1e3
NOISE_START, NOISE_STOP = 10.0, 1e6
BITS = 4

# Integrators of the slave by their output node, and its cells that take a node's voltage to another node
INTEGRATORS = 4
TRANSFERS = ("input", "feedback_low", "integrator_low", "middle", "feedback_high", "integrator_high")

# Node whose voltage each transfer cell takes, None for the filter's input on VCM
TRANSFER_INPUTS = (None, 1, 0, 1, 3, 2)


class ModelError(ValueError):
    """A model input or result that has no answer."""


@dataclass(frozen=True)
class Cell:
    """One gm cell as the node sees it, all values floating-equivalent differential.

    gm_ratio is its Gm over the unit cell's, go and co its output conductance and capacitance,
    ci the capacitance at its inputs, and noise_white and noise_flicker its output noise current
    density, noise_white + noise_flicker / f in A^2/Hz.
    """
    gm_ratio: float
    go: float
    co: float
    ci: float
    noise_white: float = 0.0
    noise_flicker: float = 0.0

    def noise(self, frequency):
        return self.noise_white + self.noise_flicker / np.asarray(frequency, dtype=float)


@dataclass(frozen=True)
class Bank:
    """The 4-bit bank. c_unit is one unit's capacitor a side, r_on its switch's on resistance,
    g_off and c_off its switch's conductance and capacitance when off, all for one unit."""
    c_unit: float
    r_on: float
    g_off: float
    c_off: float

    def admittance(self, code, frequency):
        """Floating-equivalent admittance of the bank at a code."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        total = 0
        for bit in range(BITS):
            units = 2 ** bit
            switch = units / self.r_on if (code >> bit) & 1 else units * (self.g_off + s * self.c_off)
            capacitor = s * units * self.c_unit
            side = capacitor * switch / (capacitor + switch)

            # Take half a side, since the two sides' branches are in series across the node pair
            total = total + side / 2
        return total


@dataclass(frozen=True)
class Parameters:
    """Everything the model needs at one corner and one tuning voltage."""
    gm: float
    gm_pole_hz: float
    unit: Cell
    low_q: Cell
    high_q: Cell
    bank: Bank
    g_fixed: float
    c_fixed: float
    code: int
    c_output_cut: float
    c_output_load: float = 0.5e-12
    c_wire: float = 20e-15
    source_resistance: float = 1e3
    temperature: float = 300.15
    c_master_cut: float = 0.0
    c_limiter: float = 0.0
    compression: float = 1.0
    gm_scale: list = field(default_factory=lambda: [1.0] * len(TRANSFERS))
    damping_scale: list = field(default_factory=lambda: [1.0, 1.0])
    c_scale: list = field(default_factory=lambda: [1.0] * INTEGRATORS)
    master_gm_scale: float = 1.0
    master_c_scale: float = 1.0
    cm_slope: float = 0.0
    cm_curve: float = 0.0
    node_cm: list = field(default_factory=lambda: [0.0] * INTEGRATORS)
    master_cm: list = field(default_factory=lambda: [0.0, 0.0])

    def __post_init__(self):
        counts = {"gm_scale": len(TRANSFERS), "damping_scale": 2, "c_scale": INTEGRATORS, "node_cm": INTEGRATORS,
                  "master_cm": 2}
        for name, count in counts.items():
            if len(getattr(self, name)) != count:
                raise ModelError(f"{name} holds {len(getattr(self, name))} values, not {count}")

    def transconductance(self, frequency):
        """Unit cell's Gm with one pole for its excess phase."""
        return self.gm / (1 + 1j * np.asarray(frequency, dtype=float) / self.gm_pole_hz)

    def common_mode(self, offset):
        """A cell's Gm over its Gm with its inputs on VCM, for inputs offset volts above VCM."""
        return 1 + self.cm_slope * offset + self.cm_curve * offset ** 2

    def integrator(self, frequency, code=None):
        """Floating-equivalent admittance of one integrator's output: its cell, fixed capacitors and bank."""
        code = self.code if code is None else code
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.g_fixed + s * self.c_fixed + self.bank.admittance(code, frequency)


def cell_load(cell, frequency, output=True, inputs=0):
    """Admittance that a cell's output and inputs put on a node."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    load = cell.go + s * cell.co if output else 0
    return load + inputs * s * cell.ci


def node_admittances(p, frequency):
    """Floating-equivalent admittance of each slave node, without the cells that drive it from other nodes.

    Node 1 is the first integrator's output and the low-Q section's node 1, node 2 the low-Q
    section's node 2, node 3 the middle integrator's output and the high-Q section's node 1,
    node 4 the output.
    """
    f = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * f
    gm = p.transconductance(f)

    # Scale each integrator's capacitors by its mismatch, its conductance kept
    own = [p.g_fixed + (p.integrator(f) - p.g_fixed) * scale for scale in p.c_scale]

    # Node 1: damping cell across the node, feedback cell's output, the damping and integrator inputs
    damping = [p.low_q.gm_ratio * p.damping_scale[0] * p.common_mode(p.node_cm[0]) * gm,
               p.high_q.gm_ratio * p.damping_scale[1] * p.common_mode(p.node_cm[2]) * gm]
    y1 = own[0] + damping[0] + cell_load(p.low_q, f, inputs=1) + cell_load(p.unit, f, inputs=1)
    y1 = y1 + s * p.c_wire / 2

    # Node 2: the feedback cell's and the middle integrator's inputs
    y2 = own[1] + cell_load(p.unit, f, output=False, inputs=2)

    # Node 3: as node 1 with the high-Q damping
    y3 = own[2] + damping[1] + cell_load(p.high_q, f, inputs=1) + cell_load(p.unit, f, inputs=1)
    y3 = y3 + s * p.c_wire / 2

    # Node 4: floor less the cut for the load, the load itself and the feedback cell's input
    y4 = own[3] + s * (p.c_output_load - p.c_output_cut) / 2 + cell_load(p.unit, f, output=False, inputs=1)
    return [y1, y2, y3, y4]


def matrix(p, frequency):
    """Nodal matrix of the slave at one frequency, its right-hand side for 1 V differential input."""
    gm = p.transconductance(frequency)
    offsets = [0.0 if node is None else p.node_cm[node] for node in TRANSFER_INPUTS]
    g = {name: gm * scale * p.common_mode(offset) for name, scale, offset in zip(TRANSFERS, p.gm_scale, offsets)}
    y1, y2, y3, y4 = node_admittances(p, frequency)

    # Put each node's current balance in a row, the feedback cells' crossed inputs as a plus sign
    m = np.array([
        [y1, g["feedback_low"], 0, 0],
        [-g["integrator_low"], y2, 0, 0],
        [0, -g["middle"], y3, g["feedback_high"]],
        [0, 0, -g["integrator_high"], y4],
    ], dtype=complex)
    drive = np.array([g["input"], 0, 0, 0], dtype=complex)
    return m, drive


def response(p, frequency):
    """Differential output over differential input at each frequency."""
    values = []
    for f in np.atleast_1d(frequency):
        m, drive = matrix(p, f)
        values.append(np.linalg.solve(m, drive)[3])
    return np.array(values)


def gain_db(p, frequency):
    return 20 * np.log10(np.abs(response(p, frequency)))


def dc_gain_db(p):
    return float(gain_db(p, [REFERENCE_HZ])[0])


def cutoff(p, low=50e3, high=20e6, points=400):
    """Frequency of the first 3 dB drop below the gain at 1 kHz."""
    level = dc_gain_db(p) - CUTOFF_DROP_DB
    grid = np.geomspace(low, high, points)
    below = np.nonzero(gain_db(p, grid) < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the model's gain does not fall 3 dB inside the search band")
    i = below[0]
    return optimize.brentq(lambda f: gain_db(p, [f])[0] - level, grid[i - 1], grid[i], xtol=1e-3)


def noise_density(p, frequency):
    """Differential output noise voltage density in V/sqrt(Hz).

    Each cell's output noise current enters its output node. The source resistors add their
    thermal noise at the input.
    """
    kt = BOLTZMANN * p.temperature
    result = []
    sources = [
        [p.unit, p.low_q, p.unit],
        [p.unit],
        [p.unit, p.high_q, p.unit],
        [p.unit],
    ]
    for f in np.atleast_1d(frequency):
        m, drive = matrix(p, f)
        inverse = np.linalg.inv(m)
        power = 0.0
        for node, cells in enumerate(sources):
            current = sum(float(cell.noise(f)) for cell in cells)
            power += abs(inverse[3, node]) ** 2 * current
        transfer = (inverse @ drive)[3]
        power += abs(transfer) ** 2 * 4 * kt * 2 * p.source_resistance
        result.append(np.sqrt(power))
    return np.array(result)


def integrated_noise(p, start=NOISE_START, stop=NOISE_STOP, points_per_decade=50):
    """RMS output noise from start to stop."""
    count = int(np.ceil(np.log10(stop / start) * points_per_decade)) + 1
    f = np.geomspace(start, stop, count)
    return float(np.sqrt(np.trapezoid(noise_density(p, f) ** 2, f)))


def master_capacitance(p, frequency, code=None):
    """Floating-equivalent capacitance of one master node: its integrator less the floor cut,
    the other integrator's inputs, and the limiter and comparator load."""
    s = 2j * np.pi * frequency
    y = p.integrator(frequency, code) - s * p.c_master_cut / 2 + cell_load(p.unit, frequency, output=False, inputs=1)
    return y.imag / (2 * np.pi * frequency) * p.master_c_scale + p.c_limiter


def master_common_mode(p):
    """Gm factor of the master's two cells, each taking the other node's common mode."""
    return np.sqrt(p.common_mode(p.master_cm[0]) * p.common_mode(p.master_cm[1]))


def master_frequency(p, code=None, iterations=4):
    """Master frequency Gm/(2 pi C), Gm taken at the master's amplitude.

    The amplitude loop cancels each node's loss, so the nodes' conductance moves the frequency only
    by its square over Gm squared, which is kept.
    """
    frequency = 1e6
    for _ in range(iterations):
        gm = abs(p.transconductance(frequency)) * p.compression * p.master_gm_scale * master_common_mode(p)
        c = master_capacitance(p, frequency, code)
        loss = p.integrator(frequency, code).real
        frequency = gm / (2 * np.pi * c) * np.sqrt(max(1 - (loss / gm) ** 2, 0.0))
    return frequency


def fit_limiter(p, frequency, code=None):
    """The limiter and comparator load that puts the model's master at a simulated frequency."""
    if not frequency > 0:
        raise ModelError("the master's simulated frequency is not a positive number")
    bare = replace(p, c_limiter=0.0)
    gm = abs(p.transconductance(frequency)) * p.compression * p.master_gm_scale * master_common_mode(p)
    loss = p.integrator(frequency, code).real
    needed = gm / (2 * np.pi * frequency) * np.sqrt(max(1 - (loss / gm) ** 2, 0.0))
    return needed - master_capacitance(bare, frequency, code)


def calibrated(p, target=1e6, code=None):
    """The parameters with every Gm scaled so that the master runs at the target, as the loop does."""
    ratio = target / master_frequency(p, code)
    return replace(p, gm=p.gm * ratio)


def describing_compression(amplitude, voltage, current):
    """Gm at a sine's amplitude over the small-signal Gm, from a cell's large-signal curve.

    The first Fourier coefficient of the current over the amplitude is the describing function.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if amplitude <= 0 or amplitude > voltage.max() or -amplitude < voltage.min():
        raise ModelError(f"an amplitude of {amplitude:.4f} V lies outside the cell's large-signal curve")
    slope = np.polyfit(voltage[np.abs(voltage) <= 0.02], current[np.abs(voltage) <= 0.02], 1)[0]
    angle = np.linspace(0, 2 * np.pi, 2001)
    wave = np.interp(amplitude * np.sin(angle), voltage, current)
    first = np.trapezoid(wave * np.sin(angle), angle) / np.pi
    return first / amplitude / slope


def edge_count(frequency):
    """Both CLK edges of the 4 MHz clock over eight master periods, on average over the clock's phase."""
    return 8 / frequency * 8e6


def search(master_at):
    """The code the search logic picks: bit 3 first, a bit kept when the count is 65 or less.

    The count over a window is the window's length in half clock periods, rounded up or down by the
    clock's phase. The model keeps a bit while the mean count is 65.5 or less, the point at which
    either outcome is as likely.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if edge_count(master_at(trial)) <= 65.5:
            code = trial
    return code
