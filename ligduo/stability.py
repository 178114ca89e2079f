# ==========================================================================
# stability.py   two-port stability and port admittances from AC runs
# ==========================================================================

import numpy as np

from ligduo.raw import RawFileError, read_raw

PINS        = ("inp", "inn", "outp", "outn")
Z0_DIFF     = 100.0
Z0_SIDE     = 50.0
BAND_IN     = (38e9, 40.5e9)
BAND_OUT    = (76e9, 81e9)
SPAN        = (1e9, 300e9)


# --------------------------------------------------------------------------
# Port algebra
# --------------------------------------------------------------------------

def differential(z4):
    """Differential two-port Z, common mode of both ports left open.

    z4 holds the single-ended impedance matrices (frequency, 4, 4) in the
    pin order inp, inn, outp, outn. A differential port's current i flows
    into its p pin and out of its n pin, and it reads vp - vn.
    """
    drive = np.array([[1.0, 0.0], [-1.0, 0.0], [0.0, 1.0], [0.0, -1.0]])
    sense = np.array([[1.0, -1.0, 0.0, 0.0], [0.0, 0.0, 1.0, -1.0]])
    return sense @ z4 @ drive


def terminate(z4, pins, ohms):
    """Single-ended Z with each listed pin loaded by ohms to AC ground."""
    y4 = np.linalg.inv(z4)
    for pin in pins:
        y4[:, pin, pin] += 1.0 / ohms
    return np.linalg.inv(y4)


def s_from_z(z, z0):
    eye = np.eye(z.shape[-1])
    return (z - z0 * eye) @ np.linalg.inv(z + z0 * eye)


def mu(s):
    """Edwards-Sinsky load stability factor; at least 1 is unconditional."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def port_impedance(zdd, port, ohms):
    """Impedance into one port of a two-port whose other port is closed by ohms."""
    other = 1 - port
    return zdd[:, port, port] - zdd[:, port, other] * zdd[:, other, port] / (zdd[:, other, other] + ohms)


def common_mode_admittance(z4):
    """Admittance a side of both outputs driven together, input pins 50 ohm to ground."""
    loaded = terminate(z4, (0, 1), Z0_SIDE)
    block = loaded[:, 2:, 2:]
    # equal currents i into both pins give a mean voltage i * sum(block) / 2
    return 2.0 / block.sum(axis=(1, 2))


def reflection_db(z, z0):
    return 20 * np.log10(np.abs((z - z0) / (z + z0)))


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def _at_worst(frequency, values, pick):
    index = int(pick(values))
    return float(values[index]), float(frequency[index])


def figures(frequency, z4):
    """The printed figures and their frequencies from the single-ended Z."""
    if z4.shape != (len(frequency), 4, 4):
        raise ValueError(f"impedance matrix of shape {z4.shape} for {len(frequency)} frequencies")
    span = (frequency >= SPAN[0] * (1 - 1e-9)) & (frequency <= SPAN[1] * (1 + 1e-9))
    if span.sum() < 10 or frequency[span][0] > SPAN[0] * 1.01 or frequency[span][-1] < SPAN[1] * 0.99:
        raise ValueError("the AC sweep does not cover 1 to 300 GHz")
    frequency, z4 = frequency[span], z4[span]

    zdd = differential(z4)
    s = s_from_z(zdd, Z0_DIFF)
    stability = mu(s)
    # each port closed by 100 ohm at the other end
    zin = port_impedance(zdd, 0, Z0_DIFF)
    zout = port_impedance(zdd, 1, Z0_DIFF)
    input_db = reflection_db(zin, Z0_DIFF)
    output_db = reflection_db(zout, Z0_DIFF)
    common = common_mode_admittance(z4).real
    band_in = (frequency >= BAND_IN[0]) & (frequency <= BAND_IN[1])
    band_out = (frequency >= BAND_OUT[0]) & (frequency <= BAND_OUT[1])
    if not band_in.any() or not band_out.any():
        raise ValueError("the AC sweep has no point in the input or output band")

    least_mu = _at_worst(frequency, stability, np.argmin)
    least_common = _at_worst(frequency, common, np.argmin)
    largest_in = _at_worst(frequency, input_db, np.argmax)
    largest_out = _at_worst(frequency, output_db, np.argmax)
    least_out_g = _at_worst(frequency, (1 / zout).real, np.argmin)
    print(f"least mu {least_mu[0]:.4f} at {least_mu[1] / 1e9:.1f} GHz, "
          f"least common-mode conductance {least_common[0] * 1e3:+.3f} mS a side at {least_common[1] / 1e9:.1f} GHz")
    print(f"largest input reflection {largest_in[0]:+.2f} dB at {largest_in[1] / 1e9:.1f} GHz, "
          f"largest output reflection {largest_out[0]:+.2f} dB at {largest_out[1] / 1e9:.1f} GHz, "
          f"least differential output conductance {least_out_g[0] * 1e3:+.3f} mS at {least_out_g[1] / 1e9:.1f} GHz")
    return {
        "mu_min": least_mu[0],
        "cm_conductance_ms": least_common[0] * 1e3,
        "s11_max_db": largest_in[0],
        "s22_max_db": largest_out[0],
        "s11_band_db": float(input_db[band_in].max()),
        "s22_band_db": float(output_db[band_out].max()),
    }


# --------------------------------------------------------------------------
# Raw files of the stability deck
# --------------------------------------------------------------------------

def impedances(folder):
    """Single-ended Z from four AC runs, each with 1 A into one pin."""
    columns, frequency = [], None
    for pin in PINS:
        waves = read_raw(folder / f"stability_{pin}.raw")
        if "frequency" not in waves:
            raise RawFileError(f"stability_{pin}.raw holds no AC sweep")
        this = np.real(waves["frequency"])
        if frequency is not None and (len(this) != len(frequency) or not np.allclose(this, frequency)):
            raise RawFileError(f"stability_{pin}.raw has another frequency axis")
        frequency = this
        for name in PINS:
            if f"v({name})" not in waves:
                raise RawFileError(f"stability_{pin}.raw: no trace v({name})")
        columns.append(np.stack([waves[f"v({name})"] for name in PINS], axis=1))
    return frequency, np.stack(columns, axis=2)
