"""Long records of the model: cutoff with mismatch, THD against amplitude, output noise density"""

import argparse
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy import integrate

from lpf import measure
from model import filter as equations
from model import fit

ROOT = Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc" / "model.md"
START, END = "<!-- records start -->", "<!-- records end -->"
SEED = 20260
DRAWS = 1000
THD_FREQUENCY = 100e3
THD_CYCLES = 4
THD_AMPLITUDES_MVPP = (50, 100, 200, 300, 400)
NOISE_POINTS_HZ = (10, 100, 1e3, 10e3, 100e3, 300e3, 1e6)

# Mismatch parameters of the kit (sg13g2_moslv_mismatch.lib, capacitors_mod_mismatch.lib, resistors_mod_mismatch.lib)
NMOS_VT = 3.9e-3        # sg13g2_lv_nmos_delvto_mm, V um
NMOS_BETA = 0.005       # sg13g2_lv_nmos_factuo_mm, um
CAP_AREA = 0.01         # cap_carea_mm of cap_cmim, um
RSIL_SHEET = 0.012      # smm_rsh of rsil, um
RSIL_WIDTH = 0.01e-6    # smm_w of rsil
RSIL_LENGTH = 0.01e-6   # smm_l of rsil
SLOPE_FACTOR = 1.3

# Drawn sizes of the cells, in um, from circuits/gm_cell.sp, integrator.sp and cap_bank.sp
TAIL_W, TAIL_L = 16.0, 2.0
PAIR_W, PAIR_L = 4.2, 2.0
RESISTOR_L = 700.0
CMIM_DENSITY = 1.5e-15  # F/um^2, the circuits' sizing rule
FLOAT_C, FLOOR_C, UNIT_SIDE = 1.9e-12, 1.5e-12, 26.17


def pelgrom(coefficient, area):
    return coefficient / np.sqrt(area)


def gm_sigma(parameters, devices, scale=1.0):
    """Relative sigma of one cell's Gm from its tails, pair and degeneration resistor.

    Gm is 1 / (R + 1/gm1 + 1/gm2), so R carries the share Gm R and the pair the rest. Each pair
    device's gm moves with its tail current by the exponent e, 1 in weak inversion and 1/2 in strong,
    taken from the pair's gm/Id, and with its own beta by 1 - e. The pair's threshold mismatch makes
    an offset, not a Gm error, and is left out.
    """
    thermal = equations.BOLTZMANN * parameters.temperature / equations.CHARGE
    resistor_share = parameters.gm * devices["resistor_ohm"]
    if not 0 < resistor_share < 1:
        raise equations.ModelError(f"Gm R is {resistor_share:.3f}, outside 0 to 1")
    pair_share = 1 - resistor_share
    exponent = 0.5 + 0.5 * min(1.0, devices["pair_gm_us"] / devices["pair_id_ua"] * SLOPE_FACTOR * thermal)
    tail_area = TAIL_W * scale * TAIL_L
    tail_gm_over_id = devices["tail_gm_us"] / devices["tail_id_ua"]
    tail = np.hypot(tail_gm_over_id * pelgrom(NMOS_VT, tail_area), pelgrom(NMOS_BETA, tail_area))
    pair = pelgrom(NMOS_BETA, PAIR_W * scale * PAIR_L)
    width = 1.01 * scale - 0.01
    resistor = np.sqrt(pelgrom(RSIL_SHEET, width * RESISTOR_L) ** 2
                       + (RSIL_WIDTH * 1e6 / width) ** 2 / RESISTOR_L
                       + (RSIL_LENGTH * 1e6 / RESISTOR_L) ** 2 / width)

    # Average the two sides, since Gm follows the sum of the two devices' 1/gm
    sides = np.hypot(exponent * tail, (1 - exponent) * pair) / np.sqrt(2)
    return float(np.hypot(resistor_share * resistor, pair_share * sides))


def c_sigma(parameters, code, floor=FLOOR_C):
    """Relative sigma of one integrator's floating-equivalent capacitance from its capacitors' area mismatch."""
    parts = []

    # Floating capacitors count whole, grounded ones a side at half
    float_area = FLOAT_C / CMIM_DENSITY * 1e12
    parts += [FLOAT_C * pelgrom(CAP_AREA, float_area)] * 2
    floor_area = floor / CMIM_DENSITY * 1e12
    parts += [0.5 * floor * pelgrom(CAP_AREA, floor_area)] * 2
    units = sum(2 ** bit for bit in range(equations.BITS) if (code >> bit) & 1)
    unit_area = UNIT_SIDE ** 2
    parts += [0.5 * parameters.bank.c_unit * pelgrom(CAP_AREA, unit_area)] * (2 * units)
    total = parameters.integrator(1e6, code).imag / (2 * np.pi * 1e6)
    return float(np.sqrt(np.sum(np.square(parts))) / total)


def mismatch(parameters, devices, draws=DRAWS, seed=SEED):
    """Cutoff and DC gain after calibration over mismatch draws of every cell's Gm and every integrator's C."""
    rng = np.random.default_rng(seed)
    unit = gm_sigma(parameters, devices)
    low = gm_sigma(parameters, devices, 1.771)
    high = gm_sigma(parameters, devices, 0.773)
    c_slave = c_sigma(parameters, parameters.code)
    c_output = c_sigma(parameters, parameters.code, FLOOR_C - 0.5e-12)
    c_master = c_sigma(parameters, parameters.code, FLOOR_C - 0.12e-12)
    cutoffs, gains = [], []
    for draw in range(draws):
        gm_scale = list(1 + unit * rng.standard_normal(len(equations.TRANSFERS)))
        damping = [1 + low * rng.standard_normal(), 1 + high * rng.standard_normal()]
        c_scale = list(1 + c_slave * rng.standard_normal(3)) + [1 + c_output * rng.standard_normal()]
        master_gm = np.sqrt(np.prod(1 + unit * rng.standard_normal(2)))
        master_c = np.sqrt(np.prod(1 + c_master * rng.standard_normal(2)))
        sample = replace(parameters, gm_scale=gm_scale, damping_scale=damping, c_scale=c_scale,
                         master_gm_scale=float(master_gm), master_c_scale=float(master_c))
        sample = equations.calibrated(sample, 1e6)
        cutoffs.append(equations.cutoff(sample))
        gains.append(equations.dc_gain_db(sample))
        if (draw + 1) % 100 == 0:
            print(f"mismatch: {draw + 1} of {draws} draws", flush=True)
    sigmas = {"unit Gm": unit, "low-Q damping Gm": low, "high-Q damping Gm": high, "slave integrator C": c_slave,
              "output integrator C": c_output, "master integrator C": c_master}
    return np.array(cutoffs), np.array(gains), sigmas


def spread(values):
    """Smallest, largest, mean and standard deviation of a record."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise equations.ModelError("a record is empty or holds a value that is not a finite number")
    return float(values.min()), float(values.max()), float(values.mean()), float(values.std(ddof=1) if values.size > 1 else 0.0)


def harmonic_response(parameters, voltage, current, amplitude, frequency=THD_FREQUENCY, cycles=10):
    """Output of the slave in time with each cell's large-signal curve, for a sine of peak amplitude at its input.

    Each node keeps its linear conductance and capacitance at the sine's frequency. Every cell's
    current follows the unit cell's curve, scaled by its Gm ratio and by the calibrated Gm over the
    curve's slope.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    slope = np.polyfit(voltage[np.abs(voltage) <= 0.02], current[np.abs(voltage) <= 0.02], 1)[0]
    scale = parameters.gm / slope
    bare = replace(parameters, low_q=replace(parameters.low_q, gm_ratio=0.0), high_q=replace(parameters.high_q, gm_ratio=0.0))
    nodes = equations.node_admittances(bare, frequency)
    conductance = np.array([y.real for y in nodes])
    capacitance = np.array([y.imag / (2 * np.pi * frequency) for y in nodes])
    low, high = parameters.low_q.gm_ratio, parameters.high_q.gm_ratio
    reach = [0.0]

    def cell(v):
        reach[0] = max(reach[0], abs(v))
        return scale * np.interp(v, voltage, current)

    def slope_of(t, v):
        source = amplitude * np.sin(2 * np.pi * frequency * t)
        currents = np.array([
            cell(source) - cell(v[1]) - low * cell(v[0]),
            cell(v[0]),
            cell(v[1]) - cell(v[3]) - high * cell(v[2]),
            cell(v[2]),
        ])
        return (currents - conductance * v) / capacitance

    stop = cycles / frequency
    samples = int(1000 * THD_CYCLES)
    times = np.linspace(stop - THD_CYCLES / frequency, stop, samples, endpoint=False)
    solution = integrate.solve_ivp(slope_of, (0, stop), np.zeros(4), t_eval=times, rtol=1e-8, atol=1e-12,
                                   max_step=0.02 / frequency)
    if not solution.success:
        raise equations.ModelError(f"the time-domain model did not finish: {solution.message}")
    return solution.t, solution.y[3], reach[0] > voltage.max()


def thd(parameters, voltage, current):
    """THD at 100 kHz for each input amplitude."""
    rows = []
    for amplitude in THD_AMPLITUDES_MVPP:
        time, output, beyond = harmonic_response(parameters, voltage, current, amplitude / 2e3)
        rows.append((amplitude, measure.harmonic_distortion(time, output, THD_FREQUENCY, THD_CYCLES), beyond))
        print(f"thd: {amplitude} mVpp gives {rows[-1][1]:.1f} dB", flush=True)
    return rows


def hertz(frequency):
    """A frequency in Hz, kHz or MHz."""
    for unit, size in (("MHz", 1e6), ("kHz", 1e3)):
        if frequency >= size:
            return f"{frequency / size:g} {unit}"
    return f"{frequency:g} Hz"


def replace_section(text, section):
    """Put the records between their markers, refusing a document without them."""
    pattern = re.compile(re.escape(START) + r".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise equations.ModelError(f"{DOCUMENT} has no records markers")
    return pattern.sub(lambda match: f"{START}\n{section}\n{END}", text)


def write(parameters, extra, run, document=DOCUMENT, draws=DRAWS):
    """Run the three records and write them into the document."""
    devices = extra.get("devices")
    if not devices:
        raise equations.ModelError(f"{run} holds no device figures: run the model bench again")
    calibrated = equations.calibrated(parameters, 1e6)
    corner = extra.get("corner", "unknown")
    lines = [f"Every figure in this section comes from the model, fitted by bench `model` at {corner} in run "
             f"`{run}`, and was written by `model/records.py`, which `make model-records` runs. The searched code is {parameters.code} and the "
             f"trimmed VTUNE {extra['vtune']:.4f} V.", ""]

    # Cutoff with mismatch
    cutoffs, gains, sigmas = mismatch(parameters, devices, draws)
    low, high, mean, deviation = spread(cutoffs)
    gain_low, gain_high, _, _ = spread(gains)
    inside = np.mean((cutoffs >= 940e3) & (cutoffs <= 1060e3)) * 100
    lines += ["### Cutoff with mismatch", "",
              f"The model draws {draws} samples with seed {SEED}. Each draw gives every slave cell its own Gm error, "
              "every integrator its own capacitance error, and the master's two integrators theirs, then calibrates "
              "the master to 1 MHz. The sigmas come from the kit's mismatch parameters "
              "sg13g2_lv_nmos_delvto_mm (3.9 mV um), sg13g2_lv_nmos_factuo_mm (0.5 % um), cap_carea_mm of cap_cmim "
              "(1 % um) and smm_rsh (1.2 % um), smm_w and smm_l (0.01 um) of rsil, each scaled by the square root "
              "of the device's area in square microns as the kit does for the MOS and MIM parameters. "
              "The rsil terms are read the same way, which the kit's file does not state.", "",
              "| Sigma | Value |", "|---|---|"]
    lines += [f"| {name} | {value * 100:.3f} % |" for name, value in sigmas.items()]
    lines += ["", "| Figure | Value |", "|---|---|",
              f"| Cutoff, mean | {mean / 1e3:.1f} kHz |",
              f"| Cutoff, standard deviation | {deviation / 1e3:.2f} kHz |",
              f"| Cutoff, smallest to largest | {low / 1e3:.1f} to {high / 1e3:.1f} kHz |",
              f"| Draws within 940 to 1060 kHz | {inside:.1f} % |",
              f"| DC gain, smallest to largest | {gain_low:+.3f} to {gain_high:+.3f} dB |", ""]

    # THD against amplitude
    rows = thd(calibrated, extra["voltage"], extra["current"])
    lines += ["### THD against input amplitude", "",
              "The model runs the slave in time at 100 kHz with each cell's current taken from the unit cell's "
              "simulated large-signal curve, and takes THD over the last four of ten cycles.", "",
              "| Input, mVpp differential | THD, dB | Inside the simulated curve |", "|---|---|---|"]
    lines += [f"| {amplitude} | {value:.1f} | {'no' if beyond else 'yes'} |" for amplitude, value, beyond in rows]
    lines.append("")

    # Output noise density
    density = equations.noise_density(calibrated, NOISE_POINTS_HZ)
    lines += ["### Output noise density", "",
              "The model adds each cell's output noise current, fitted as white and flicker parts from the cell's "
              "`.noise`, through the slave's transfer to the output, and the source resistors' thermal noise.", "",
              "| Frequency | Density |", "|---|---|"]
    lines += [f"| {hertz(frequency)} | {value * 1e9:.1f} nV/sqrt(Hz) |" for frequency, value in zip(NOISE_POINTS_HZ, density)]
    lines += ["", f"Integrated from 10 Hz to 1 MHz, the model gives {equations.integrated_noise(calibrated) * 1e6:.1f} uVrms.", ""]
    text = replace_section(Path(document).read_text(), "\n".join(lines))
    Path(document).write_text(text)
    print(f"records: written to {document}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of bench model, holding model_parameters.json")
    parser.add_argument("--draws", type=int, default=DRAWS)
    arguments = parser.parse_args(argv)
    try:
        parameters, extra = fit.load(Path(arguments.run) / "model_parameters.json")
        write(parameters, extra, arguments.run, draws=arguments.draws)
    except (equations.ModelError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
