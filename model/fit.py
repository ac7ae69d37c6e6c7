"""Model parameters fitted from the block decks' outputs"""

import json
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from model.filter import Bank, Cell, ModelError, Parameters, describing_compression, fit_limiter

# Vectors of the block deck's ac file, each as a real and an imaginary column
AC_VECTORS = ("aou", "ao1", "ao2", "alu", "al1", "al2", "yiu", "yi1", "yi2", "yis", "yiz", "yif",
              "yson", "ysoff", "ycu", "ycf", "yco", "ycm2", "al20", "al40")
NOISE_FILES = {"unit": "noise_unit.txt", "low_q": "noise_scale1.txt", "high_q": "noise_scale2.txt"}
CELLS = {"unit": ("aou", "alu", "yiu"), "low_q": ("ao1", "al1", "yi1"), "high_q": ("ao2", "al2", "yi2")}
LOAD_CONDUCTANCE = 0.01
LOW_HZ = 1e3
FIT_HZ = 1e6
COMMON_MODE_STEPS = (0.02, 0.04)


def read_pairs(path, count):
    """A wrdata file of count (x, y) pairs: the x column and each y, refusing any other shape."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if table.shape[0] < 3 or table.shape[1] != 2 * count:
        raise ModelError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, not {2 * count}")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: a value is not a finite number")
    x = table[:, 0]
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{path}: the sweep does not rise")
    return x, [table[:, 2 * k + 1] for k in range(count)]


def read_ac(path):
    """The block deck's ac vectors as complex arrays over frequency."""
    frequency, columns = read_pairs(path, 2 * len(AC_VECTORS))
    vectors = {name: columns[2 * k] + 1j * columns[2 * k + 1] for k, name in enumerate(AC_VECTORS)}
    return frequency, vectors


def at(frequency, values, point):
    """Value at a point of the sweep, which must be on it within 0.1 %."""
    index = int(np.argmin(np.abs(np.log(frequency / point))))
    if abs(frequency[index] / point - 1) > 1e-3:
        raise ModelError(f"the sweep has no point at {point:g} Hz")
    return values[index]


def capacitance(frequency, admittance, point=FIT_HZ):
    return float(at(frequency, admittance, point).imag / (2 * np.pi * point))


def noise_fit(frequency, density):
    """White and flicker parts of a current noise density, fitted in relative error."""
    power = np.asarray(density, dtype=float) ** 2
    if np.any(power <= 0):
        raise ModelError("a noise density is zero or negative")
    rows = np.column_stack([1 / power, 1 / (frequency * power)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(power), rcond=None)
    if white <= 0 or flicker < 0:
        raise ModelError("the noise density fits no positive white and flicker parts")
    return float(white), float(flicker)


def cell(frequency, vectors, names, noise_path):
    """One cell's Gm, output and input admittance and noise from its open and shorted copies."""
    open_gain, short_gain, input_admittance = (vectors[name] for name in names)

    # Gm from the shorted copy, corrected for its own output conductance
    gm = short_gain * LOAD_CONDUCTANCE / (1 - short_gain / open_gain)
    output = gm / open_gain
    noise_frequency, (noise,) = read_pairs(noise_path, 1)
    load = np.interp(noise_frequency, frequency, np.abs(LOAD_CONDUCTANCE + output), left=np.nan)
    load = np.where(np.isnan(load), abs(LOAD_CONDUCTANCE + output[0]), load)
    white, flicker = noise_fit(noise_frequency, noise * load)
    return gm, Cell(
        gm_ratio=1.0, go=float(at(frequency, output, LOW_HZ).real), co=capacitance(frequency, output),
        ci=capacitance(frequency, input_admittance), noise_white=white, noise_flicker=flicker)


def pole(frequency, gm, point=FIT_HZ):
    """Pole frequency of Gm from its phase at a point, very high when it shows no lag."""
    phase = -np.angle(at(frequency, gm, point) / at(frequency, gm, LOW_HZ))
    if phase <= 0:
        return 1e15
    return float(point / np.tan(phase))


def large_signal(path):
    """The unit cell's output current against its differential input, from the dc sweep."""
    sweep, (current,) = read_pairs(path, 1)

    # Take the differential input as twice the sweep, since each input moves by the sweep from VCM
    return 2 * sweep, current


def blocks(folder, code, temperature_c):
    """Parameters from one run of the block deck, without the master's limiter load and amplitude."""
    folder = Path(folder)
    frequency, vectors = read_ac(folder / "blocks_ac.txt")
    cells = {}
    gms = {}
    for kind, names in CELLS.items():
        gms[kind], cells[kind] = cell(frequency, vectors, names, folder / NOISE_FILES[kind])
    unit_gm = float(at(frequency, gms["unit"], LOW_HZ).real)
    if not unit_gm > 0:
        raise ModelError("the unit cell's Gm is not positive")
    for kind in ("low_q", "high_q"):
        ratio = float(at(frequency, gms[kind], LOW_HZ).real) / unit_gm
        cells[kind] = replace(cells[kind], gm_ratio=ratio)

    # Fit Gm against the input common mode as a parabola through 0, 20 and 40 mV
    unit_output = gms["unit"] / vectors["aou"]
    ratios = []
    for name in ("al20", "al40"):
        shifted = vectors[name] * (LOAD_CONDUCTANCE + unit_output)
        ratios.append(float(at(frequency, shifted, LOW_HZ).real) / unit_gm - 1)
    (low, high), (first, second) = COMMON_MODE_STEPS, ratios
    cm_curve = (second / high - first / low) / (high - low)
    cm_slope = first / low - cm_curve * low

    # Bank switch and unit capacitor
    r_on = 1 / float(at(frequency, vectors["yson"], LOW_HZ).real)
    g_off = float(at(frequency, vectors["ysoff"], LOW_HZ).real)
    bank = Bank(c_unit=capacitance(frequency, vectors["ycu"]), r_on=r_on, g_off=g_off,
                c_off=capacitance(frequency, vectors["ysoff"]))

    # Fixed part of the integrator at the code, the bank taken out
    fixed = vectors["yis"] - bank.admittance(code, frequency)
    parameters = Parameters(
        gm=unit_gm, gm_pole_hz=pole(frequency, gms["unit"]), unit=cells["unit"], low_q=cells["low_q"],
        high_q=cells["high_q"], bank=bank, g_fixed=float(at(frequency, fixed, LOW_HZ).real),
        c_fixed=capacitance(frequency, fixed), code=code,
        c_output_cut=capacitance(frequency, vectors["ycf"]) - capacitance(frequency, vectors["yco"]),
        c_master_cut=capacitance(frequency, vectors["ycf"]) - capacitance(frequency, vectors["ycm2"]),
        temperature=temperature_c + 273.15, cm_slope=cm_slope, cm_curve=cm_curve)
    checks = {
        "integrator_c_pf": capacitance(frequency, vectors["yis"]) * 1e12,
        "bank_code0_error_pct": bank_error(parameters, frequency, vectors["yiz"], 0),
        "bank_code15_error_pct": bank_error(parameters, frequency, vectors["yif"], 15),
        "gm_at_20mv_pct": ratios[0] * 100,
        "gm_at_40mv_pct": ratios[1] * 100,
    }
    return parameters, checks


def bank_error(parameters, frequency, simulated, code):
    """Model's integrator capacitance at another code against the simulated one, in percent."""
    model = parameters.integrator(FIT_HZ, code).imag / (2 * np.pi * FIT_HZ)
    return (model / capacitance(frequency, simulated) - 1) * 100


def with_master(parameters, amplitude, voltage, current, frequency, common_mode):
    """Add the master's compression at its amplitude and its nodes' common mode, and fit its limiter load to its frequency."""
    compressed = replace(parameters, compression=describing_compression(amplitude, voltage, current),
                         master_cm=list(common_mode))
    return replace(compressed, c_limiter=fit_limiter(compressed, frequency))


def save(parameters, path, extra=None):
    """Write the parameters as JSON, with any extra records such as the large-signal curve."""
    data = asdict(parameters) | {"extra": extra or {}}
    Path(path).write_text(json.dumps(data, indent=1))


def load(path):
    """Read parameters written by save, refusing a missing or garbled file."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing: run the model bench at this corner first")
    try:
        data = json.loads(path.read_text())
        extra = data.pop("extra")
        for kind in ("unit", "low_q", "high_q"):
            data[kind] = Cell(**data[kind])
        data["bank"] = Bank(**data["bank"])
        return Parameters(**data), extra
    except (ValueError, TypeError, KeyError) as error:
        raise ModelError(f"{path}: {error}") from None
