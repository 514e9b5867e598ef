"""Gain, S-parameters, stability and noise figure from ngspice AC and noise runs."""
import numpy as np
import skrf

from .spiceio import DataError

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
Z0_OHM = 50.0


def at_frequency(freq, values, target, rel_tol=1e-6):
    """Value at target, which must be a point of the sweep (to rel_tol).

    Nothing is interpolated: near the input's resonance S turns by tens of degrees between
    two points of a 100-a-decade grid, and a straight line between them reads half a dB off.
    """
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.size == 0:
        raise DataError("empty sweep")
    if values.shape[:1] != freq.shape:
        raise DataError(f"{values.shape[0] if values.ndim else 0} values against {freq.size} frequencies")
    nearest = int(np.argmin(np.abs(freq - target)))
    if abs(freq[nearest] - target) > rel_tol * target:
        raise DataError(f"sweep {freq.min():.4g} to {freq.max():.4g} Hz has no point at {target:.6g} Hz "
                        f"(nearest {freq[nearest]:.6g} Hz); give the figure a run of its own")
    return values[nearest]


def port_voltages(data, ports=4, prefix="v"):
    """The (nfreq, n, n) array of vectors {prefix}{i}{j} from a port-run file."""
    missing = [f"{prefix}{i}{j}" for i in range(1, ports + 1) for j in range(1, ports + 1)
               if f"{prefix}{i}{j}" not in data]
    if missing:
        raise DataError(f"port runs missing: {' '.join(missing)}")
    v = np.empty((data["frequency"].size, ports, ports), dtype=complex)
    for i in range(ports):
        for j in range(ports):
            v[:, i, j] = data[f"{prefix}{i + 1}{j + 1}"]
    return v


def sparams_from_port_voltages(v, vs=1.0):
    """S from port node voltages; run j drives port j with vs behind z0, the rest end in z0."""
    v = np.asarray(v, dtype=complex)
    if v.ndim != 3 or v.shape[1] != v.shape[2]:
        raise DataError(f"port voltages need shape (nfreq, n, n), got {v.shape}")
    ports = v.shape[1]
    return 2.0 * v / vs - np.eye(ports)[None, :, :]


def network(freq, s, z0=Z0_OHM):
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=z0)


def mixed_mode(s):
    """(sdd, scc) of a 4-port whose ports 1, 2 are the input pair and 3, 4 the output pair."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (4, 4):
        raise DataError(f"mixed mode needs a 4-port, got shape {s.shape}")
    freq = np.linspace(1.0, 2.0, s.shape[0])
    net = network(freq, s)
    net.se2gmm(p=2)
    # skrf orders the result d0 d1 c0 c1
    return net.s[:, 0:2, 0:2].copy(), net.s[:, 2:4, 2:4].copy()


def open_ports(s, keep, z0=Z0_OHM):
    """S of the ports in keep, with every other port left open.

    An open port carries no current, so the kept ports' impedance matrix is the submatrix
    of the whole network's. In use the outputs see the mixer load alone, which sits inside
    the rf benches' networks, so opening the output ports gives the input as in use.
    """
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1] != s.shape[2]:
        raise DataError(f"open ports need shape (nfreq, n, n), got {s.shape}")
    keep = list(keep)
    if not keep or any(port < 0 or port >= s.shape[1] for port in keep) or len(set(keep)) != len(keep):
        raise DataError(f"ports {keep} do not name distinct ports of a {s.shape[1]}-port")
    identity = np.eye(s.shape[1])[None, :, :]
    difference = identity - s
    if np.any(np.abs(np.linalg.det(difference)) < 1e-12):
        raise DataError("the network has no impedance matrix (a port that is open already)")
    z = z0 * np.linalg.solve(difference.transpose(0, 2, 1), (identity + s).transpose(0, 2, 1)).transpose(0, 2, 1)
    z_kept = z[:, keep][:, :, keep]
    small = np.eye(len(keep))[None, :, :]
    return np.linalg.solve((z_kept + z0 * small).transpose(0, 2, 1),
                           (z_kept - z0 * small).transpose(0, 2, 1)).transpose(0, 2, 1)


def differential_s11(s2):
    """Differential input reflection against 2*z0 of a pair of single-ended ports."""
    s2 = np.asarray(s2, dtype=complex)
    if s2.shape[-2:] != (2, 2):
        raise DataError(f"a differential input needs a 2-port, got shape {s2.shape}")
    return (s2[..., 0, 0] - s2[..., 0, 1] - s2[..., 1, 0] + s2[..., 1, 1]) / 2


def worse_match(*s11_db):
    """The worse (larger) of input reflections in dB taken with different terminations."""
    values = [float(value) for value in s11_db]
    if not values or not all(np.isfinite(values)):
        raise DataError("the worse match needs finite reflections")
    return max(values)


def rollett(s2):
    s2 = np.asarray(s2, dtype=complex)
    if s2.ndim != 3 or s2.shape[1:] != (2, 2):
        raise DataError(f"Rollett factors need a 2-port, got shape {s2.shape}")
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    return k, np.abs(delta)


def gain_db(g):
    return 20.0 * np.log10(np.abs(g))


def s_db(s):
    return 20.0 * np.log10(np.abs(s))


def noise_figure_db(onoise, gain, rs_ohm, temp_c):
    """Noise figure referred to 290 K, from output noise that holds the source's own at temp_c."""
    onoise = np.asarray(onoise, dtype=float)
    power_gain = np.abs(np.asarray(gain)) ** 2
    temp_k = temp_c + 273.15
    source = power_gain * 4 * BOLTZMANN * temp_k * rs_ohm
    excess = onoise ** 2 - source
    factor = 1.0 + excess / (power_gain * 4 * BOLTZMANN * T0_KELVIN * rs_ohm)
    if np.any(factor < 1.0 - 1e-6):
        raise DataError("output noise below the source's own: gain or noise run is inconsistent")
    return 10.0 * np.log10(factor)


def peak_frequency(freq, g):
    """Frequency of the largest |g|, refined by a parabola through three points in log f."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(g))
    if freq.size < 3:
        raise DataError("a peak needs three points or more")
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == freq.size - 1:
        raise DataError(f"the peak sits at the sweep's edge ({freq[peak]:.4g} Hz)")
    x = np.log(freq[peak - 1:peak + 2])
    y = 20 * np.log10(magnitude[peak - 1:peak + 2])
    a, b, _ = np.polyfit(x, y, 2)
    if a >= 0:
        return float(freq[peak])
    return float(np.exp(-b / (2 * a)))


def worst(figures, largest=True):
    """(value, key) of the worst figure in a dict of code -> figure."""
    if not figures:
        raise DataError("no figures to pick the worst of")
    values = {key: float(value) for key, value in figures.items()}
    if any(not np.isfinite(value) for value in values.values()):
        raise DataError("a figure that is not finite")
    key = (max if largest else min)(values, key=values.get)
    return values[key], key


def balun_mixed_mode(s):
    """(s_diff, s_common) of a 3-port with its single-ended input at port 1 and its output pair at 2, 3.

    The output pair takes the orthonormal mixed-mode transform, so the differential port
    is referred to 2*z0 and the common-mode port to z0/2; the input keeps z0.
    """
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (3, 3):
        raise DataError(f"a balun's mixed mode needs a 3-port, got shape {s.shape}")
    s11, s12, s13 = s[:, 0, 0], s[:, 0, 1], s[:, 0, 2]
    s21, s22, s23 = s[:, 1, 0], s[:, 1, 1], s[:, 1, 2]
    s31, s32, s33 = s[:, 2, 0], s[:, 2, 1], s[:, 2, 2]
    root = np.sqrt(0.5)

    s_diff = np.empty((s.shape[0], 2, 2), dtype=complex)
    s_diff[:, 0, 0] = s11
    s_diff[:, 0, 1] = root * (s12 - s13)
    s_diff[:, 1, 0] = root * (s21 - s31)
    s_diff[:, 1, 1] = 0.5 * (s22 - s23 - s32 + s33)

    s_common = np.empty((s.shape[0], 2, 2), dtype=complex)
    s_common[:, 0, 0] = s11
    s_common[:, 0, 1] = root * (s12 + s13)
    s_common[:, 1, 0] = root * (s21 + s31)
    s_common[:, 1, 1] = 0.5 * (s22 + s23 + s32 + s33)
    return s_diff, s_common


def real_power(v, i):
    """Power into a branch from peak phasors, current taken into the branch."""
    return 0.5 * np.real(np.asarray(v, dtype=complex) * np.conj(np.asarray(i, dtype=complex)))


def balun_loss_db(v_primary, i_primary, v_p, i_p, v_n, i_n):
    """Insertion loss from the power into the primary over the power out of both secondary pads."""
    power_in = real_power(v_primary, i_primary)
    power_out = real_power(v_p, i_p) + real_power(v_n, i_n)
    if np.any(power_in <= 0) or np.any(power_out <= 0):
        raise DataError("the balun's input and output powers must both be positive")
    # a passive balun cannot give more than it takes; allow only rounding
    if np.any(power_out > power_in * (1 + 1e-9)):
        raise DataError("more power out of the balun than into it")
    return 10.0 * np.log10(power_in / power_out)


def imbalance(v_p, v_n):
    """(amplitude in dB, phase in degrees from 180) of a pair that should be equal and opposite."""
    v_p = np.asarray(v_p, dtype=complex)
    v_n = np.asarray(v_n, dtype=complex)
    if np.any(np.abs(v_p) == 0) or np.any(np.abs(v_n) == 0):
        raise DataError("imbalance of a pair with a zero side")
    ratio = v_p / v_n
    return 20.0 * np.log10(np.abs(ratio)), np.degrees(np.angle(-ratio))


def worst_magnitude(figures):
    """(value, key) of the figure of largest magnitude in a dict of code -> figure, sign kept."""
    _, key = worst({key: abs(float(value)) for key, value in figures.items()}, largest=True)
    return float(figures[key]), key
