"""Charge gain, pulse shape, noise and baseline of the channel"""
import numpy as np

ELECTRONS_PER_FC = 6241.509


def all_pole(s, gain, coefficients):
    """gain / (1 + d1 s + d2 s^2 + ...), the form of both stages."""
    denominator = 1.0
    for power, coefficient in enumerate(coefficients, 1):
        denominator = denominator + coefficient * s ** power
    return gain / denominator


def fit_all_pole(freqs, response, order, passes=6):
    """Fit gain / (1 + d1 s + ... + dn s^n) to complex AC data.

    H (1 + d1 s + ...) - gain = 0 is linear in the unknowns. Each pass weights
    a point by 1 / |H D(s)| of the pass before, so that the fit minimises the
    relative error over the band (Sanathanan and Koerner's iteration).
    """
    freqs = np.asarray(freqs, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freqs.size < order + 2 or freqs.size != response.size:
        raise ValueError(f"a fit of order {order} needs {order + 2} or more matching points")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ValueError("the AC data hold a zero or a non-finite point")
    # normalise s to the middle of the band, so the columns are of one size
    reference = 2 * np.pi * np.sqrt(freqs.min() * freqs.max())
    s = 2j * np.pi * freqs / reference
    weight = 1 / np.abs(response)
    for _ in range(passes):
        columns = [-np.ones_like(s)] + [response * s ** power for power in range(1, order + 1)]
        matrix = np.stack(columns, axis=1) * weight[:, None]
        target = -response * weight
        solution, *_ = np.linalg.lstsq(np.concatenate([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        gain, normalised = solution[0], list(solution[1:])
        denominator = 1 + sum(c * s ** (p + 1) for p, c in enumerate(normalised))
        weight = 1 / np.abs(response * denominator)
    coefficients = [c / reference ** (p + 1) for p, c in enumerate(normalised)]
    if gain == 0:
        raise ValueError("the fit gives no gain")
    return {"gain": float(gain), "coefficients": [float(c) for c in coefficients]}


def relative_residual(freqs, response, fit):
    model = all_pole(2j * np.pi * np.asarray(freqs), fit["gain"], fit["coefficients"])
    return float(np.sqrt(np.mean(np.abs(model / np.asarray(response) - 1) ** 2)))


def best_fit(freqs, response, orders=(2, 3, 4, 5)):
    """The stable all-pole fit of least relative residual among the orders."""
    best = None
    for order in orders:
        fit = fit_all_pole(freqs, response, order)
        if np.any(poles(fit["coefficients"]).real >= 0):
            continue
        fit["residual"] = relative_residual(freqs, response, fit)
        if best is None or fit["residual"] < best["residual"]:
            best = fit
    if best is None:
        raise ValueError("no stable fit of the AC data")
    return best


def poles(coefficients):
    """Roots of 1 + d1 s + d2 s^2 + ... (rad/s)."""
    return np.roots(list(reversed([1.0] + list(coefficients)))).astype(complex)


def time_constants(coefficients):
    """Each real pole as a time constant (s); a complex pair as its natural frequency and Q."""
    found = {"tau": [], "pairs": []}
    for pole in poles(coefficients):
        if abs(pole.imag) < 1e-9 * abs(pole):
            found["tau"].append(float(-1 / pole.real))
        elif pole.imag > 0:
            natural = abs(pole)
            found["pairs"].append({"f0": float(natural / (2 * np.pi)), "q": float(natural / (-2 * pole.real))})
    found["tau"].sort(reverse=True)
    return found


def impulse_response(times, gain, pole_list):
    """Inverse Laplace transform of gain * prod(-p) / prod(s - p), distinct poles."""
    pole_list = np.asarray(pole_list, dtype=complex)
    if np.any(pole_list.real >= 0):
        raise ValueError("a fitted pole lies in the right half-plane")
    scale = gain * np.prod(-pole_list)
    times = np.asarray(times, dtype=float)
    response = np.zeros_like(times, dtype=complex)
    for k, pole in enumerate(pole_list):
        others = np.delete(pole_list, k)
        residue = scale / np.prod(pole - others)
        response += residue * np.exp(pole * times)
    return response.real


def channel_pulse(times, charge, front, shaper):
    """Comparator input for a charge impulse at IN, both stages in series.

    front: transimpedance of the charge amplifier, the copy and the first
    stage (V/A); shaper: voltage gain of the second stage.
    """
    pole_list = np.concatenate([poles(front["coefficients"]), poles(shaper["coefficients"])])
    return charge * impulse_response(times, front["gain"] * shaper["gain"], pole_list)


def pulse_peak(charge, front, shaper, stop=10e-6, points=20001):
    times = np.linspace(0, stop, points)
    pulse = channel_pulse(times, charge, front, shaper)
    k = int(np.argmax(pulse))
    if k in (0, points - 1):
        raise ValueError("the pulse peak lies at the end of the time grid")
    return pulse[k], times[k]


def output_noise(freqs, front_noise, shaper_noise, shaper):
    """RMS noise at the comparator input from the two stages' output noise densities (V/rtHz)."""
    freqs = np.asarray(freqs, dtype=float)
    transfer = np.abs(all_pole(2j * np.pi * freqs, shaper["gain"], shaper["coefficients"]))
    density = np.asarray(front_noise) ** 2 * transfer ** 2 + np.asarray(shaper_noise) ** 2
    return float(np.sqrt(np.trapezoid(density, freqs)))


def baseline_shift(low_level, high_level, shaper):
    """Shaper output change between two leakages from the first-stage levels, through the DC gain."""
    return (high_level - low_level) * shaper["gain"]


def enc(noise, peak_per_fc):
    return noise / peak_per_fc * ELECTRONS_PER_FC
