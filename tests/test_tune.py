"""Known answers of the tuning's network solver and cascade (tune.lumped, tune.chain), which `make tune` relies on.

The network is tests/cases/lumped_pair.spice: L1 with its series R1 from A, L2 with its series R2 from B, both to
VSS and coupled by k, and C1 from A to VSS. hand_z solves it by hand (branch equations and C1 at node A); the
solver must agree, take instance parameters, refuse an unknown one, and see a swapped coupling sign. The cascade
must pass a thru unchanged, and a matched 6.02 dB attenuator at 290 K must give S21 = 0.5 and NF = 6.02 dB.
"""

import math

import numpy as np
import pytest
from conftest import CASES

from tune import chain, lumped

CELL = CASES / "lumped_pair.spice"
F = np.array([10e9, 140e9])


def hand_z(f, l1=100e-12, l2=50e-12, k=0.5, r1=2.0, r2=1.0, c1=10e-15):
    """Open-circuit Z of the network by nodal analysis done by hand: node A has C1 to ground and the branch
    R1 + j w L1 (coupled to L2 by M); node B has the branch R2 + j w L2. Branch currents i1 (A to ground), i2 (B to
    ground): V_A = (R1 + j w L1) i1 + j w M i2, V_B = j w M i1 + (R2 + j w L2) i2, and I_A = i1 + j w C1 V_A."""
    w = 2 * math.pi * f
    m = k * math.sqrt(l1 * l2)
    zb = np.array([[r1 + 1j * w * l1, 1j * w * m], [1j * w * m, r2 + 1j * w * l2]])
    # port currents (I_A, I_B) = (i1 + j w C1 V_A, i2), V = zb i  ->  V = zb (I - [j w C1 V_A, 0])
    y = np.linalg.inv(zb) + np.array([[1j * w * c1, 0], [0, 0]])
    return np.linalg.inv(y)


def test_network_z_matches_the_hand_solution():
    z = lumped.network_z(CELL, "lumped_pair", {}, F, ["a", "b"])
    for i, f in enumerate(F):
        assert np.allclose(z[i], hand_z(f), rtol=1e-6, atol=1e-9)


def test_network_z_takes_instance_parameters_and_rejects_unknown_ones():
    z = lumped.network_z(CELL, "lumped_pair", {"k": 0.7, "l1": 80e-12}, F, ["a", "b"])
    assert np.allclose(z[1], hand_z(F[1], l1=80e-12, k=0.7), rtol=1e-6, atol=1e-9)
    with pytest.raises(ValueError):
        lumped.network_z(CELL, "lumped_pair", {"nokit": 1}, F, ["a", "b"])


def test_a_swapped_coupling_sign_is_seen():
    z = lumped.network_z(CELL, "lumped_pair", {"k": -0.5}, F, ["a", "b"])
    assert not np.allclose(z[1], hand_z(F[1]), rtol=1e-3)
    assert np.allclose(z[1], hand_z(F[1], k=-0.5), rtol=1e-6, atol=1e-9)


def test_cascade_of_thru_is_a_thru():
    n = F.size
    thru = np.broadcast_to(np.eye(2, dtype=complex), (n, 2, 2)).copy()
    a, c = chain.cascade([(thru, np.zeros((n, 2, 2), complex)), (thru, np.zeros((n, 2, 2), complex))])
    s = chain.abcd_to_s(a)
    assert np.allclose(s[:, 1, 0], 1) and np.allclose(s[:, 0, 0], 0)


def test_matched_attenuator_noise_figure_is_its_loss():
    """A 6.02 dB matched pi attenuator (50 Ohm) at 290 K: NF = 6.02 dB and S21 = 0.5."""
    z0 = 50.0
    att = 0.5
    r_shunt = z0 * (1 + att) / (1 - att)           # 150 Ohm
    r_series = z0 * (1 - att * att) / (2 * att)    # 37.5 Ohm
    n = F.size
    y = np.zeros((n, 2, 2), complex)
    y[:, 0, 0] = y[:, 1, 1] = 1 / r_shunt + 1 / r_series
    y[:, 0, 1] = y[:, 1, 0] = -1 / r_series
    z = np.linalg.inv(y)
    a, ca = chain.passive(z, 290.0)
    s = chain.abcd_to_s(a)
    assert np.allclose(abs(s[:, 1, 0]), att, rtol=1e-9)
    assert np.allclose(abs(s[:, 0, 0]), 0, atol=1e-9)
    assert np.allclose(chain.nf_db(ca), 20 * math.log10(1 / att), atol=1e-6)
