"""The differential chain as a cascade of two-ports with noise: balun_in, stage 1, xfmr12, stage 2, xfmr23,
stage 3, balun_out, between 50 Ohm ports. Networks from their SPICE cells (tune.lumped); stages from their
per-stage runs (tune.stages). Differential mode only: centre taps at AC ground, the winding pairs driven
equal and opposite. Used by the fit; the sp and noise benches judge the real chain.

Equations (chain matrices with noise, one-sided spectra):
    two-port Z -> ABCD: A = Z11/Z21, B = det Z / Z21, C = 1/Z21, D = Z22/Z21
    noise: passive C_Z = 2 k T (Z + Z^H); C_A = T C_Z T^H, T = [[1, -A], [0, -C]];
           active (from its admittance correlation C_Y): C_A = T C_Y T^H, T = [[0, B], [1, D]]
    cascade: A = A1 A2, C_A = C_A1 + A1 C_A2 A1^H
    S of the whole at 50 Ohm; F = 1 + (C11 + |Zs|^2 C22 + 2 Re(C12 conj(Zs))) / (4 k T0 Re Zs), T0 = 290 K.
"""

import numpy as np

from tune import lumped

K_B = 1.380649e-23
T0 = 290.0
Z0 = 50.0


def reduce(z, m):
    """Z of combined ports: port currents I_port map to node currents M I_port; Z' = M^T Z M."""
    m = np.asarray(m, dtype=float)
    return np.einsum("ki,fkl,lj->fij", m, z, m)


def z_to_abcd(z):
    z11, z12, z21, z22 = z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1]
    det = z11 * z22 - z12 * z21
    return np.stack([np.stack([z11 / z21, det / z21], -1), np.stack([1 / z21, z22 / z21], -1)], -2)


def s_to_y(s, z0):
    eye = np.eye(2)
    return np.linalg.solve((eye + s) * z0, eye - s)   # Y = (I - S)(I + S)^-1 / z0, S symmetric in reference


def y_to_abcd(y):
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    det = y11 * y22 - y12 * y21
    return np.stack([np.stack([-y22 / y21, -1 / y21], -1), np.stack([-det / y21, -y11 / y21], -1)], -2)


def herm(a):
    return np.conj(np.swapaxes(a, -1, -2))


def passive(z, temp_k):
    """ABCD and its noise correlation C_A of a passive two-port from its Z (F, 2, 2)."""
    a = z_to_abcd(z)
    t = np.zeros_like(a)
    t[:, 0, 0] = 1
    t[:, 0, 1] = -a[:, 0, 0]
    t[:, 1, 1] = -a[:, 1, 0]
    return a, t @ lumped.noise_cz(z, temp_k) @ herm(t)


def active(s, cy, z0=100.0):
    """ABCD and C_A of a stage from its S (at z0) and its admittance noise correlation C_Y."""
    y = np.linalg.solve((np.eye(2) + s), (np.eye(2) - s)) / z0
    a = y_to_abcd(y)
    t = np.zeros_like(a)
    t[:, 0, 1] = a[:, 0, 1]
    t[:, 1, 0] = 1
    t[:, 1, 1] = a[:, 1, 1]
    return a, t @ cy @ herm(t)


def cascade(parts):
    a, c = parts[0]
    for a2, c2 in parts[1:]:
        c = c + a @ c2 @ herm(a)
        a = a @ a2
    return a, c


def abcd_to_s(a, z0=Z0):
    aa, b, c, d = a[:, 0, 0], a[:, 0, 1], a[:, 1, 0], a[:, 1, 1]
    den = aa + b / z0 + c * z0 + d
    s11 = (aa + b / z0 - c * z0 - d) / den
    s12 = 2 * (aa * d - b * c) / den
    s21 = 2 / den
    s22 = (-aa + b / z0 - c * z0 + d) / den
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def noise_factor(ca, zs=Z0):
    """F of a two-port (chain noise correlation ca) driven from zs (a number, or one a frequency)."""
    num = ca[:, 0, 0] + abs(zs) ** 2 * ca[:, 1, 1] + 2 * np.real(ca[:, 0, 1] * np.conj(zs))
    return 1 + np.real(num) / (4 * K_B * T0 * np.real(zs))


def nf_db(ca, zs=Z0):
    return 10 * np.log10(noise_factor(ca, zs))


# ports of each network, reduced to (single-ended or differential) two-ports
SE_D = [[1, 0], [0, 1], [0, -1]]                 # nodes (in, s1, s2) or (p1, p2, out) reordered below
D_D = [[1, 0], [-1, 0], [0, 1], [0, -1]]


def network_z(cell_path, name, params, freq, ret=None):
    """The network's two-port Z (F, 2, 2): single-ended to differential (balun_in), differential to
    single-ended (balun_out) or differential to differential (xfmr), centre taps at AC ground; ret: its ground
    return cell (path, name), as lumped.network_z takes it."""
    if name == "balun_in":
        z = lumped.network_z(cell_path, name, params, freq, ["in", "s1", "s2"], grounded=["sct"], ret=ret)
        return reduce(z, SE_D)
    if name == "balun_out":
        z = lumped.network_z(cell_path, name, params, freq, ["p1", "p2", "out"], grounded=["pct"], ret=ret)
        return reduce(z, [[1, 0], [-1, 0], [0, 1]])
    z = lumped.network_z(cell_path, name, params, freq, ["p1", "p2", "s1", "s2"], grounded=["pct", "sct"],
                         ret=ret)
    return reduce(z, D_D)


def network(cell_path, name, params, freq, temp_k):
    """ABCD and noise correlation of a network cell at temp_k."""
    return passive(network_z(cell_path, name, params, freq), temp_k)
