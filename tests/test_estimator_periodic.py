import numpy as np
import pytest

from outphase_hold import estimator
from outphase_hold.errors import EstimatorError


def coherent_record(skew_ps, count=64, cycles=29, amplitude=1500.0):
    """Codes of one coherent record whose odd samples (path B) are taken skew_ps late."""
    index = np.arange(count)
    instants = index * 50e-9 + np.where(index % 2, skew_ps * 1e-12, 0.0)
    codes = np.round(amplitude * np.sin(2 * np.pi * cycles / count * instants / 50e-9 + 0.4)).astype(int)
    return codes, index % 2 == 0


@pytest.mark.parametrize("skew_ps, vote", [(20.0, 1), (-20.0, -1)])
def test_repeated_record_votes_with_the_sign_of_the_skew(skew_ps, vote):
    codes, path_a = coherent_record(skew_ps)
    decision = estimator.periodic_decision(codes, path_a, 16)
    assert decision.vote == vote
    assert decision.spread == 0
    assert decision.sample == estimator.PRODUCT.pairs

    # 2 sin(wT) sin(w skew) / (2 - 2 cos(wT)) of the activity, 169 ppm at 20 ps, within the 35 ppm
    # that quantising this record without noise leaves
    w_period = 2 * np.pi * 29 / 64
    expected = 2 * np.sin(w_period) * np.sin(w_period * skew_ps * 1e-12 / 50e-9) / (2 - 2 * np.cos(w_period))
    assert decision.balance / decision.activity == pytest.approx(expected, abs=40e-6)


def test_repeated_record_must_alternate_and_be_even():
    codes, path_a = coherent_record(20.0)
    with pytest.raises(EstimatorError):
        estimator.periodic_decision(codes[:63], path_a[:63], 16)
    with pytest.raises(EstimatorError):
        estimator.periodic_decision(codes, np.roll(path_a, 1) & path_a, 16)
    with pytest.raises(EstimatorError):
        estimator.periodic_decision(codes.astype(float), path_a, 16)
    with pytest.raises(EstimatorError):
        estimator.periodic_decision(codes, path_a, 32)
