"""Band-pass model of the mixing DAC, after "Relation Between INL and ACPR of RF DACs".

The carrier at the load is a complex function of the code offset k from
mid-scale (Section II-B for the amplitude, Section V for the phase):

    G(k) = (alpha1 k + alpha3 k^3) exp(j (beta0 + beta2 k^2))

k runs from -N/2 to N/2 (code 0 to code 255, N/2 = 127.5). A modulated word
stream is a slowly varying k, and the model's output is G applied to it, so
two-tone IM3 and four-tone ACPR follow from the spectrum of G(k(t)).
"""

import math

import numpy as np

from . import measure, stimulus, timing
from .waveform import WaveformError

HALF_SCALE = 127.5

# four equal in-phase tones 1 MHz apart, 4 MHz channels
TONE_SPACING = 1e6
CHANNEL_WIDTH = 4e6
FOUR_TONE_POINTS = 4096


def offset(code):
    return code - HALF_SCALE


def fit(points):
    """alpha1, alpha3, beta0 and beta2 from the complex carrier at codes on both sides of mid-scale.

    A negative k carries the carrier with its sign turned over, so pi is taken
    off those points before the amplitude and phase are read. The absolute
    phase (LO driver, die and board) is a baseline, set to the middle of the
    fitted excursion between k = 0 and full scale, as Section V splits it.
    """
    codes = sorted(points)
    if len(codes) < 4:
        raise WaveformError(f"the fit needs four codes, has {codes}")
    k = np.array([offset(code) for code in codes])
    if not (np.any(k < 0) and np.any(k > 0)) or len(set(np.abs(k))) < 2:
        raise WaveformError(f"the fit needs two magnitudes on both sides of mid-scale, has codes {codes}")
    carrier = np.array([complex(points[code]) for code in codes])
    if not np.all(np.isfinite(carrier)) or np.any(carrier == 0):
        raise WaveformError("a carrier point is zero or not finite")

    carrier = np.where(k < 0, -carrier, carrier)
    amplitude = np.sign(k) * np.abs(carrier)
    (alpha1, alpha3), *_ = np.linalg.lstsq(np.column_stack([k, k**3]), amplitude, rcond=None)

    reference = carrier[np.argmax(np.abs(k))]
    phase = np.angle(carrier / reference)
    if np.any(np.abs(phase) > math.pi / 2):
        raise WaveformError("the carrier does not turn over between the codes either side of mid-scale")
    (constant, beta2), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(k), k**2]), phase, rcond=None)
    baseline = constant + beta2 * HALF_SCALE**2 / 2
    return {
        "alpha1": float(alpha1),
        "alpha3": float(alpha3),
        "beta0": float(constant - baseline),
        "beta2": float(beta2),
        "baseline": float(baseline + np.angle(reference)),
    }


def transfer(k, parameters):
    """Complex carrier G(k), without the baseline phase."""
    k = np.asarray(k, dtype=float)
    amplitude = parameters["alpha1"] * k + parameters["alpha3"] * k**3
    return amplitude * np.exp(1j * (parameters["beta0"] + parameters["beta2"] * k**2))


def flipped_weight(codes):
    """Weight of the cells whose data changes into each word, the sequence taken as periodic."""
    codes = np.asarray(codes)
    if not np.issubdtype(codes.dtype, np.integer) or np.any((codes < 0) | (codes > 255)):
        raise WaveformError("the flipped weight needs integer codes from 0 to 255")
    previous = np.roll(codes, 1)
    unary = 16 * np.abs((codes >> 4) - (previous >> 4))
    binary = (codes ^ previous) & 15
    return unary + sum(weight * ((binary >> bit) & 1) for bit, weight in enumerate((1, 2, 4, 8)))


def word_envelope(codes, parameters):
    """G(k) of a periodic word sequence, with the step term when the parameters carry one.

    The step term is gamma k[n] W[n], where W[n] is the weight of the cells
    whose data changes into word n: the carrier of the word right after a
    step moves with the weight that changed, whatever its sign, and with the
    new word's own carrier. gamma is complex, in the frame of G.
    """
    k = np.asarray(codes, dtype=float) - HALF_SCALE
    envelope = transfer(k, parameters)
    gamma = complex(parameters.get("gamma", 0.0))
    if gamma:
        envelope = envelope + gamma * k * flipped_weight(codes)
    return envelope


def sidebands(envelope, offsets, hold=True):
    """Sidebands of a word-rate complex envelope, by bin offset from the carrier.

    With hold, each word is held for its whole word period, as the DAC does,
    which weighs offset m by sinc(m / words) and delays it by half a word.
    """
    envelope = np.asarray(envelope, dtype=complex)
    count = len(envelope)
    if count < 2 or not np.all(np.isfinite(envelope)):
        raise WaveformError("the sidebands need at least two finite words")
    spectrum = np.fft.fft(envelope) / count
    values = {}
    for m in offsets:
        value = spectrum[m % count]
        if hold:
            value *= np.sinc(m / count) * np.exp(-1j * math.pi * m / count)
        values[m] = value
    return values


def two_tone_im3_dbc(codes, parameters, hold=True):
    """The larger third-order product against the smaller tone, for one period of codes."""
    envelope = word_envelope(codes, parameters)
    values = {m: abs(value) for m, value in sidebands(envelope, [-3, -1, 1, 3], hold).items()}
    tones = min(values[-1], values[1])
    products = max(values[-3], values[3])
    if not tones > 0 or not products > 0:
        raise WaveformError("a tone or product is zero")
    return 20 * math.log10(products / tones)


def stimulus_free_im3_dbc(codes, parameters):
    """IM3 of the model on the quantized codes with their ideal sequence taken off, as the twotone bench reads the circuit."""
    codes = list(codes)
    values = sidebands(word_envelope(np.asarray(codes), parameters), [-3, -1, 1, 3])
    products = measure.circuit_products(values, stimulus.ideal_sidebands(codes, [-3, -1, 1, 3]))
    return measure.im3_dbc((abs(values[-1]), abs(values[1])), products)


def four_tone_envelope(points=FOUR_TONE_POINTS):
    """One period of four equal in-phase tones with peak envelope at full scale.

    The tones sit 0.5 and 1.5 MHz either side of the carrier, each at a
    quarter of full scale, so k(t) = N/4 (cos w t + cos 3 w t) with w at
    0.5 MHz. The period is 2 us.
    """
    period = 2 / TONE_SPACING
    time = np.arange(points) * period / points
    omega = math.pi * TONE_SPACING
    return time, HALF_SCALE / 2 * (np.cos(omega * time) + np.cos(3 * omega * time))


def channel_powers(frequency, power):
    """Main, lower and upper 4 MHz channel powers of a line spectrum about the carrier."""
    half = CHANNEL_WIDTH / 2
    main = power[np.abs(frequency) < half].sum()
    upper = power[(frequency >= half) & (frequency < half + CHANNEL_WIDTH)].sum()
    lower = power[(frequency <= -half) & (frequency > -half - CHANNEL_WIDTH)].sum()
    return main, lower, upper


def adjacent_ratio_db(main, lower, upper):
    """The worse adjacent channel against the main channel."""
    if not main > 0 or lower < 0 or upper < 0:
        raise WaveformError("channel powers must be positive")
    worse = max(lower, upper)
    if not worse > 0:
        raise WaveformError("both adjacent channels are empty")
    return 10 * math.log10(worse / main)


def acpr_db(parameters, points=FOUR_TONE_POINTS):
    """Four-tone ACPR of the model."""
    time, k = four_tone_envelope(points)
    spectrum = np.fft.fft(transfer(k, parameters)) / points
    frequency = np.fft.fftfreq(points, time[1] - time[0])
    return adjacent_ratio_db(*channel_powers(frequency, np.abs(spectrum) ** 2))


def inl_rf_lsb(parameters):
    """End-point INL of the fitted amplitude, in LSB (Section II-A, Eq. 8)."""
    alpha1, alpha3 = parameters["alpha1"], parameters["alpha3"]
    slope = alpha1 + alpha3 * HALF_SCALE**2
    return abs(alpha3) * 2 * HALF_SCALE**3 / (3 * math.sqrt(3)) / abs(slope)


def cubic_for_inl(inl_lsb, alpha1=1.0, compressive=True):
    """Parameters of a pure cubic whose end-point INL is inl_lsb."""
    if not inl_lsb > 0 or not alpha1 > 0:
        raise WaveformError("the INL and alpha1 must be positive")
    shape = 2 * HALF_SCALE**3 / (3 * math.sqrt(3))
    sign = -1 if compressive else 1
    alpha3 = sign * inl_lsb * alpha1 / (shape - sign * inl_lsb * HALF_SCALE**2)
    return {"alpha1": alpha1, "alpha3": alpha3, "beta0": 0.0, "beta2": 0.0}


def read_print(path, name):
    """The value of an ngspice 'print NAME > file' line."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    for line in lines:
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().lower() == name.lower():
            try:
                value = float(parts[1])
            except ValueError as error:
                raise WaveformError(f"{path}: {line!r} is not a number") from error
            if math.isfinite(value):
                return value
    raise WaveformError(f"{path}: no finite value of {name}")


def noise_spectrum(frequency, density, at):
    """Output noise power density (V^2/Hz) at the given frequencies, log-interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < frequency[0] or at.max() > frequency[-1] or not np.all(density > 0):
        raise WaveformError(f"the noise run does not cover {at.min():.3g} to {at.max():.3g} Hz with positive density")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density**2)))


def carrier_power(v_out):
    """Full-scale carrier power for a differential DC output v_out of the held state.

    The LO's square wave carries the output and its noise to the carrier in
    the same ratio, so the carrier is v_out^2 / 2 and the noise at offset f on
    one side is the baseband density at f.
    """
    if not abs(v_out) > 0:
        raise WaveformError("the full-scale output is zero")
    return v_out**2 / 2


def noise_dbc_hz(frequency, density, v_out, offset_hz):
    """Noise density at an offset from the carrier against the full-scale carrier."""
    level = noise_spectrum(frequency, density, offset_hz)[0]
    return 10 * math.log10(level / carrier_power(v_out))


def noise_channel_dbc(frequency, density, v_out, low, high):
    """Noise in one adjacent channel against the full-scale carrier."""
    grid = np.geomspace(low, high, 401)
    power = float(np.trapezoid(noise_spectrum(frequency, density, grid), grid))
    return 10 * math.log10(power / carrier_power(v_out))


def figures(points, parameters, two_tone_codes=None):
    """The model bench's printed figures, with the carrier points in amperes."""
    codes = stimulus.two_tone_codes() if two_tone_codes is None else two_tone_codes
    if len(codes) != timing.TWO_TONE_WORDS:
        raise WaveformError(f"the two-tone period has {len(codes)} codes")
    exact = HALF_SCALE + HALF_SCALE / 2 * np.cos(2 * math.pi * np.arange(len(codes)) / len(codes))
    result = {}
    for code in sorted(points):
        result[f"carrier_{code}_ma"] = abs(points[code]) * 1e3
        result[f"phase_{code}_deg"] = math.degrees(np.angle(points[code]))
    result.update({
        "alpha1_ua": parameters["alpha1"] * 1e6,
        "alpha3_pa": parameters["alpha3"] * 1e12,
        "compression_pct": 100 * parameters["alpha3"] * HALF_SCALE**2 / parameters["alpha1"],
        "beta0_mrad": parameters["beta0"] * 1e3,
        "beta2_urad": parameters["beta2"] * 1e6,
        "phase_excursion_deg": math.degrees(parameters["beta2"] * HALF_SCALE**2),
        "inl_rf_lsb": inl_rf_lsb(parameters),
        "im3_dbc": two_tone_im3_dbc(codes, parameters),
        # the counterpart of the twotone bench's im3_circuit_dbc
        "im3_circuit_dbc": two_tone_im3_dbc(exact, parameters, hold=False),
        "acpr_db": acpr_db(parameters),
    })
    return result
