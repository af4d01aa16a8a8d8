# =============================================================================
# sdm/noise.py                      OTA noise referred to the modulator input
# =============================================================================

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

FLICKER = ("flicker",)

# Gate-current shot noise integrates on the summing node of an AC-frozen loop
# and so grows as 1/f^2 there. The switched loop refers it through 1/(fs Cs),
# about 31 kohm, where it is negligible, so it is left out of both parts.
GATE_CURRENT = ("igs", "igd")


class NoiseError(ValueError):
    pass


# ----------------------------------------------------------------- raw files

def read_raw(path):
    """Names and values (points x variables) of the first plot of a binary ngspice raw file."""
    blob = open(path, "rb").read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", errors="replace").split("\n")

    fields = {}
    names = []
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        if key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
        if line.startswith("Variables:"):
            names = [row.split("\t")[2] for row in header[index + 1:] if row.startswith("\t")]
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: header without variable or point count") from None
    if len(names) != count or count == 0:
        raise NoiseError(f"{path}: {len(names)} variable names against a count of {count}")

    width = 2 if "complex" in fields.get("Flags", "") else 1
    data = blob[marker + len(b"Binary:\n"):]
    if len(data) != points * count * width * 8:
        raise NoiseError(f"{path}: {len(data)} bytes of data against {points} points of {count} variables")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count, width)
    values = values[..., 0] + 1j * values[..., 1] if width == 2 else values[..., 0].copy()
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: values not finite")
    return names, values


# ----------------------------------------------------------------- device groups

def device_generators(names, device):
    """Column of each noise generator of one device in a noise1 plot.

    The device is its instance path (xb.xint1.xota.xm1). Its vectors are
    onoise_<prefix>.<path>.<inner>_<generator>, and the shortest of them, with
    no generator, is the device's total. A generator may appear twice.
    """
    needle = f".{device.lower()}."
    own = [(index, name.lower()) for index, name in enumerate(names)
           if name.lower().startswith("onoise_") and needle in "." + name.lower()[len("onoise_"):]]
    if not own:
        raise NoiseError(f"no noise vectors of device {device}")
    total = min((name for _, name in own), key=len)
    generators = {}
    for index, name in own:
        if name == total:
            continue
        if not name.startswith(total + "_"):
            raise NoiseError(f"noise vector {name} does not extend the total {total}")
        generators.setdefault(name[len(total) + 1:], []).append(index)
    if not generators:
        raise NoiseError(f"device {device} has a total but no generators")
    return generators


def group_spectra(names, values, groups):
    """Output noise PSD (V^2/Hz) of each device group, split into 1/f and white.

    `groups` maps a group name to device paths. Gate-current shot noise is left
    out, see GATE_CURRENT. Returns {group: (flicker, white)}.
    """
    spectra = {}
    for group, devices in groups.items():
        if not devices:
            raise NoiseError(f"device group {group} is empty")
        flicker = np.zeros(values.shape[0])
        white = np.zeros(values.shape[0])
        for device in devices:
            for generator, columns in device_generators(names, device).items():
                power = np.sum(np.abs(values[:, columns]) ** 2, axis=1)
                if generator in FLICKER:
                    flicker += power
                elif generator not in GATE_CURRENT:
                    white += power
        spectra[group] = (flicker, white)
    return spectra


# ----------------------------------------------------------------- integration

def _checked(freq, values, what):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or values.shape != freq.shape or freq.size < 2:
        raise NoiseError(f"{what}: {values.size} values against {freq.size} frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise NoiseError(f"{what}: values not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise NoiseError(f"{what}: frequencies not positive and rising")
    return freq, values


def integrate(freq, psd, low, high):
    """Integral of a PSD from low to high, trapezoidal in log frequency.

    The band edges are interpolated log-log, so a 1/f spectrum integrates
    exactly. The band must lie within the frequencies given.
    """
    freq, psd = _checked(freq, psd, "integral")
    if np.any(psd < 0):
        raise NoiseError("integral: negative power density")
    if not freq[0] <= low < high <= freq[-1]:
        raise NoiseError(f"integral: band {low:.4g} to {high:.4g} Hz outside {freq[0]:.4g} to {freq[-1]:.4g} Hz")

    inside = (freq > low) & (freq < high)
    edges = np.array([low, high])
    floor = np.finfo(float).tiny
    edge_psd = np.exp(np.interp(np.log(edges), np.log(freq), np.log(np.maximum(psd, floor))))
    band_freq = np.concatenate(([low], freq[inside], [high]))
    band_psd = np.concatenate(([edge_psd[0]], psd[inside], [edge_psd[1]]))
    weight = band_psd * band_freq
    return float(np.sum(0.5 * (weight[1:] + weight[:-1]) * np.diff(np.log(band_freq))))


def noise_bandwidth(freq, psd, reference):
    """Bandwidth in Hz over which the density at `reference` Hz holds the
    whole variance of `psd`."""
    freq, psd = _checked(freq, psd, "noise bandwidth")
    if not freq[0] <= reference <= freq[-1]:
        raise NoiseError(f"noise bandwidth: reference {reference:.4g} Hz outside the sweep")
    density = np.exp(np.interp(np.log(reference), np.log(freq), np.log(np.maximum(psd, np.finfo(float).tiny))))
    if density <= np.finfo(float).tiny:
        raise NoiseError("noise bandwidth: no density at the reference frequency")
    return integrate(freq, psd, freq[0], freq[-1]) / density


def folded_in_band(freq, psd, oversampling):
    """In-band variance of white noise sampled once a period.

    `psd` is the density at the sampled node over a sweep wide enough to hold
    its whole variance. Sampling at fs folds that variance evenly into 0 to
    fs/2, of which the band holds 1/OSR.
    """
    if oversampling <= 1:
        raise NoiseError(f"oversampling ratio {oversampling} not above 1")
    freq, psd = _checked(freq, psd, "folded noise")
    return integrate(freq, psd, freq[0], freq[-1]) / oversampling


# ----------------------------------------------------------------- referral

def summing_node_gains(phase2_out, phase2_sum, phase1_out, phase1_sum, dac_out, dac_sum, dac_drive):
    """Capacitance ratios from AC transfers of the integrator held in each phase.

    A source in series with the OTA gates moves the summing node by v_sum and
    the output by v_out, and charge on the summing node gives
    v_out / v_sum = (Ci + every capacitance on the node) / Ci, whatever the
    OTA gain. A DAC drive on one sampling capacitor adds Cs / Ci of it.
    Returns (G2, G1, Gs): (Ci + Cp + Cs + Ctrim + Ctop) / Ci, (Ci + Cp) / Ci, Cs / Ci.
    """
    transfers = np.array([phase2_out, phase2_sum, phase1_out, phase1_sum, dac_out, dac_sum, dac_drive],
                         dtype=complex)
    if not np.all(np.isfinite(transfers)):
        raise NoiseError("summing-node gains: transfers not finite")
    if phase2_sum == 0 or phase1_sum == 0 or dac_drive == 0:
        raise NoiseError("summing-node gains: zero summing-node or drive voltage")
    phase2 = phase2_out / phase2_sum
    phase1 = phase1_out / phase1_sum
    signal = (dac_out - phase2 * dac_sum) / dac_drive
    return abs(phase2), abs(phase1), abs(signal)


def referral(phase2_gain, phase1_gain, signal_gain):
    """(Cs + Ctrim + Ctop) / Cs from the gains of summing_node_gains.

    The capacitance switched onto the summing node in phase 2 is the
    difference of the two noise gains, and Cs is the signal gain.
    """
    gains = np.array([phase2_gain, phase1_gain, signal_gain], dtype=float)
    if not np.all(np.isfinite(gains)):
        raise NoiseError("referral: gains not finite")
    if signal_gain <= 0:
        raise NoiseError(f"referral: signal gain {signal_gain} not positive")
    if phase2_gain <= phase1_gain:
        raise NoiseError(f"referral: phase-2 gain {phase2_gain} not above phase-1 gain {phase1_gain}")
    ratio = (phase2_gain - phase1_gain) / signal_gain
    if ratio < 1:
        raise NoiseError(f"referral {ratio:.4g} below 1: switched capacitance less than Cs")
    return float(ratio)


def ktc_in_band(capacitance, temp_celsius, oversampling):
    """In-band rms kT/C noise in volts of a differential pair of sampling
    capacitors, each charged in both phases."""
    if not (np.isfinite(capacitance) and capacitance > 0):
        raise NoiseError(f"sampling capacitance {capacitance} not positive")
    kelvin = temp_celsius + ZERO_CELSIUS
    if not (np.isfinite(kelvin) and kelvin > 0):
        raise NoiseError(f"temperature {temp_celsius} C below absolute zero")
    if oversampling <= 1:
        raise NoiseError(f"oversampling ratio {oversampling} not above 1")
    return float(np.sqrt(4 * BOLTZMANN * kelvin / (capacitance * oversampling)))


def root_sum_square(*parts):
    parts = np.asarray(parts, dtype=float)
    if not np.all(np.isfinite(parts)) or np.any(parts < 0):
        raise NoiseError("noise parts not finite and positive")
    return float(np.sqrt(np.sum(parts ** 2)))
