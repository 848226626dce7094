import numpy as np
import pytest

from bolster_ring import loopfilter

F = np.logspace(4, 8, 41)


def test_fit_recovers_known_filter():
    y = loopfilter.admittance(F, 7.1e3, 36e-12, 1.3e-12, 1e-7)
    values, residual = loopfilter.fit_filter(F, y)
    assert values.r2 == pytest.approx(7.1e3, rel=1e-6)
    assert values.c2 == pytest.approx(36e-12, rel=1e-6)
    assert values.c3 == pytest.approx(1.3e-12, rel=1e-6)
    assert residual < 1e-8


def test_fit_keeps_c2_and_c3_apart():
    # c3 larger than usual and r2 smaller, so a swap of any two would show
    y = loopfilter.admittance(F, 4.0e3, 20e-12, 2.5e-12)
    r2, c2, c3 = loopfilter.fit_filter(F, y)[0]
    assert (r2, c2, c3) == pytest.approx((4.0e3, 20e-12, 2.5e-12), rel=1e-6)


def test_fit_reports_misfit_of_a_distorted_response():
    y = loopfilter.admittance(F, 8.3e3, 41e-12, 1e-12) * (1 + 0.2 * np.sin(np.log(F)))
    assert loopfilter.fit_filter(F, y)[1] > 0.1


def test_plain_capacitor_has_no_r2():
    with pytest.raises(ValueError, match="outside"):
        loopfilter.fit_filter(F, 2j * np.pi * F * 42e-12)


@pytest.mark.parametrize("f, y", [
    (F, np.full(F.shape, np.nan, dtype=complex)),
    (F[:5], loopfilter.admittance(F[:5], 8.3e3, 41e-12, 1e-12)),
    (F[::-1], loopfilter.admittance(F[::-1], 8.3e3, 41e-12, 1e-12)),
    (F, -loopfilter.admittance(F, 8.3e3, 41e-12, 1e-12)),
    (F, loopfilter.admittance(F[:-1], 8.3e3, 41e-12, 1e-12)),
])
def test_garbled_input_rejected(f, y):
    with pytest.raises(ValueError):
        loopfilter.fit_filter(f, y)


def test_deck_takes_codes():
    deck = loopfilter.filter_deck(1.8, 0.85, 2, 6, 41)
    line = next(line for line in deck.splitlines() if line.startswith(".param"))
    assert line == ".param vlock=0.8500 b0=0 b1=1 b2=1 r0=0 r1=1 c0=1 c1=0 c2=0 c3=1 c4=0 c5=1"
