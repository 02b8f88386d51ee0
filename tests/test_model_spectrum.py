"""model.spectrum's PSD: a line and a random Gaussian-pulse train with known answers."""

import math

import numpy as np
import pytest

from measure import F_LO, F_PRF, MeasureError
from model.spectrum import psd_dbm_mhz, stimulus, symbols

DT = 1 / (F_LO * 64)
PERIOD = 2048


def test_a_prf_harmonic_line_reads_its_power():
    t = DT * np.arange(200 * PERIOD)
    v = 0.1 * np.cos(2 * np.pi * F_LO * t)
    f, p = psd_dbm_mhz(v, DT, PERIOD)
    k = int(np.argmin(np.abs(f - F_LO)))
    assert p[k] == pytest.approx(10 * math.log10(0.1 ** 2 / 2 / 50 / 1e-3), abs=0.05)


def test_random_bpsk_gaussian_train_reads_the_analytic_density():
    rng = np.random.default_rng(1)
    n, sigma, amp = 300, 0.6e-9, 0.1
    tp = DT * (np.arange(PERIOD) - PERIOD / 2)
    pulse = amp * np.exp(-tp ** 2 / (2 * sigma ** 2)) * np.cos(2 * np.pi * F_LO * tp)
    signs = rng.choice([-1.0, 1.0], size=n)
    v = (signs[:, None] * pulse[None, :]).ravel()
    f, p = psd_dbm_mhz(v, DT, PERIOD)
    # energy spectral density at F_LO times the PRF: (amp/2 sqrt(2 pi) sigma)^2 one-sided x2
    esd = 2 * (amp / 2 * math.sqrt(2 * math.pi) * sigma) ** 2 / 50
    want = 10 * math.log10(esd * F_PRF * 1e6 / 1e-3)
    k = int(np.argmin(np.abs(f - F_LO)))
    assert p[k] == pytest.approx(want, abs=1.0)
    assert np.max(p[(f > 3e9) & (f < 5e9)]) == pytest.approx(want, abs=1.0)


def test_too_short_a_record_fails():
    with pytest.raises(MeasureError):
        psd_dbm_mhz(np.zeros(10 * PERIOD), DT, PERIOD)


def test_the_train_is_fixed_and_starts_with_the_reference():
    a, b = symbols(), symbols()
    assert a == b and a[:3] == ["x", "x", "w"] and set(a[3:]) == {"+", "-", "0"}
    assert "nslots=400" in stimulus(a)
