# ----------------------------------------------------------------------------
# test_enob_yield.py   known answers of the ENOB-yield analysis
# ----------------------------------------------------------------------------
import numpy as np
import pytest
from scipy import stats

from fogsar import enob_yield, measure

# unit sigmas at which the analytic yield at 9.0 bits is 99%, from summary()
CONVENTIONAL_SIGMA = 0.0299
CONVENTIONAL_STRUCTURE_SIGMA = 0.02529
SPLIT_POWER_SIGMA = 0.015081
SPLIT_COHERENT_SIGMA = 0.011343

WHITE_NOISE = {name: rms for name, rms in enob_yield.NOISE_BUDGET.items() if name != "sampler harmonics"}


# ----------------------------------------------------------------------------
# ENOB of one array
# ----------------------------------------------------------------------------
def test_zero_mismatch_gives_n():
    assert enob_yield.enob_exact(np.zeros(10)) == pytest.approx(10.0, abs=1e-12)
    assert enob_yield.enob_exact(np.zeros(9), alpha=1.0) == pytest.approx(9.0, abs=1e-12)


def test_alpha():
    assert enob_yield.ALPHA == pytest.approx(0.8197, abs=5e-5)


def test_one_gamma_costs_its_weight_squared():
    # gamma_9 of 1% on weight 256: X = 3 alpha 2.56^2 = 16.116
    gamma = np.zeros(10)
    gamma[9] = 0.01
    assert enob_yield.enob_exact(gamma) == pytest.approx(10.0 - np.log(17.116) / np.log(4.0), abs=2e-4)

    # gamma_0 weighs like gamma_1
    gamma = np.zeros(10)
    gamma[0] = 0.1
    assert enob_yield.enob_exact(gamma) == pytest.approx(10.0 - np.log(1.024591) / np.log(4.0), abs=1e-5)


def test_eta_terms_follow_the_gamma_sigmas():
    # eta_9 of N = 10 at unit sigma 1: 0.75 alpha (2^9 - 2^8) = 157.38
    terms = enob_yield.eta_terms(10, 1.0)
    assert terms[9] == pytest.approx(0.75 * 0.81974 * 256.0, rel=1e-4)
    assert terms[0] == pytest.approx(terms[1], rel=1e-12)

    weights = enob_yield.bit_weights(10)
    sigmas = enob_yield.gamma_sigmas(10, 0.02)
    assert np.allclose(enob_yield.eta_terms(10, 0.02), 3.0 * enob_yield.ALPHA * (weights * sigmas) ** 2)


# ----------------------------------------------------------------------------
# Basis and moments
# ----------------------------------------------------------------------------
def test_threshold_basis():
    assert enob_yield.threshold(10, 9.0, 0.0) == pytest.approx(3.0, abs=1e-12)
    assert enob_yield.threshold(10, 9.0) == pytest.approx(2.1772, abs=1e-4)

    # 0.1 LSB rms is 0.12 in units of LSB^2/12
    assert enob_yield.threshold(10, 9.0, noise_lsb=[0.1]) == pytest.approx(2.1772 - 0.12, abs=1e-4)
    assert enob_yield.noise_power(enob_yield.NOISE_BUDGET) == pytest.approx(0.8355, abs=1e-4)


@pytest.mark.parametrize("sigma", [0.02, 0.05, 0.10])
def test_mean_matches_conventional_ensemble(sigma):
    ensemble = enob_yield.instance_enob(400, sigma, "conventional", seed=4, noise_lsb={})
    analytic = enob_yield.enob_mean(10, enob_yield.eta_terms(10, sigma))
    assert abs(analytic - ensemble.mean()) < 0.01 * ensemble.mean()


@pytest.mark.parametrize("sigma", [0.01, 0.02, 0.05])
def test_mean_matches_split_ensemble(sigma):
    ensemble = enob_yield.instance_enob(400, sigma, "split", seed=5, noise_lsb={})
    analytic = enob_yield.enob_mean(10, enob_yield.split_terms(sigma).means)
    assert abs(analytic - ensemble.mean()) < 0.01 * ensemble.mean()


def test_mean_with_noise_budget():
    ensemble = enob_yield.instance_enob(200, 0.0, "split", seed=6)
    analytic = enob_yield.enob_mean(10, [0.0], noise_lsb=enob_yield.NOISE_BUDGET)
    assert analytic == pytest.approx(9.396, abs=1e-3)
    assert abs(analytic - ensemble.mean()) < 0.02


# ----------------------------------------------------------------------------
# Yield
# ----------------------------------------------------------------------------
def test_convolution_of_equal_terms():
    # two equal terms make an exponential, four a chi-square of 4 degrees
    assert enob_yield.yield_convolved([0.5, 0.5], 1.0) == pytest.approx(1.0 - np.exp(-1.0), abs=2e-4)
    assert enob_yield.yield_convolved([0.25] * 4, 1.0) == pytest.approx(stats.chi2.cdf(4.0, 4), abs=2e-4)
    assert enob_yield.yield_convolved([0.3], 1.0, [2.0]) == pytest.approx(stats.ncx2.cdf(1.0 / 0.3, 1, 2.0), abs=2e-4)


def test_figure_9():
    bound = enob_yield.threshold(9, 7.7, 0.0)
    assert enob_yield.yield_compact(9, 0.1, bound) == pytest.approx(0.95, abs=1e-3)
    assert enob_yield.sigma_compact(9, 0.95, bound) == pytest.approx(0.1, abs=2e-4)
    assert enob_yield.yield_convolved(enob_yield.eta_terms(9, 0.1), bound) == pytest.approx(0.95, abs=3e-3)


def test_sigma_on_full_scale_basis():
    assert 100 * enob_yield.sigma_compact(10, 0.99, 3.0) == pytest.approx(4.47, abs=0.005)
    assert enob_yield.yield_convolved(enob_yield.eta_terms(10, 0.0447), 3.0) == pytest.approx(0.99, abs=3e-3)


def test_sigma_on_model_basis():
    # the budget reproduces 2.99% only with the sampler harmonics in it
    bound = enob_yield.threshold(10, 9.0, noise_lsb=enob_yield.NOISE_BUDGET)
    assert 100 * enob_yield.sigma_compact(10, 0.99, bound) == pytest.approx(2.99, abs=0.005)
    assert enob_yield.yield_convolved(enob_yield.eta_terms(10, 0.0299), bound) == pytest.approx(0.99, abs=3e-3)

    without = enob_yield.threshold(10, 9.0, noise_lsb=WHITE_NOISE)
    assert 100 * enob_yield.sigma_compact(10, 0.99, without) == pytest.approx(3.58, abs=0.005)


@pytest.mark.xfail(strict=False, reason="1000 instances of the paper's array at 2.99% give 95.4% against 99.1%: "
                   "alpha undercounts the INL power of a -1 dBFS tone by about 11%, and the sampler's third "
                   "harmonic adds to each instance's INL coherently")
def test_conventional_count_matches_eq_29():
    bound = enob_yield.threshold(10, 9.0, noise_lsb=enob_yield.NOISE_BUDGET)
    analytic = enob_yield.yield_convolved(enob_yield.eta_terms(10, CONVENTIONAL_SIGMA), bound)
    count = enob_yield.instance_yield(1000, CONVENTIONAL_SIGMA, 9.0, "conventional", seed=11)
    assert abs(count - analytic) <= 0.01


def test_conventional_count_matches_structure_terms():
    analytic = enob_yield.structure_yield(enob_yield.conventional_terms, CONVENTIONAL_STRUCTURE_SIGMA, 10, 9.0)
    assert analytic == pytest.approx(0.99, abs=1e-3)
    count = enob_yield.instance_yield(1000, CONVENTIONAL_STRUCTURE_SIGMA, 9.0, "conventional", seed=11)
    assert abs(count - analytic) <= 0.01


# ----------------------------------------------------------------------------
# Split array
# ----------------------------------------------------------------------------
def test_split_steps_are_binary_when_matched():
    down, up = enob_yield.split_steps(np.zeros((2, 18)), 0.02)
    assert np.allclose(down, [256, 128, 64, 32, 16, 8, 4, 2, 1])
    assert np.allclose(up, down)
    assert np.allclose(enob_yield.split_thresholds(np.zeros((2, 18)), 0.0), np.arange(1, 1024) - 512)


def test_split_directions_carry_their_own_halves():
    # half a of weight 256 on side P 10% large: 140.8 of 524.8 units
    draws = np.zeros((2, 18))
    draws[0, 0] = 1.0
    down, up = enob_yield.split_steps(draws, 0.1 * np.sqrt(128))
    assert down[0] == pytest.approx(512 * 140.8 / 524.8 + 128, abs=1e-9)
    assert up[0] == pytest.approx(512 * 128 / 524.8 + 128, abs=1e-9)
    assert down[1] == pytest.approx(512 * 64 / 524.8 + 64, abs=1e-9)


def test_split_factor():
    assert enob_yield.split_factor() == pytest.approx(3.60, abs=0.02)
    assert enob_yield.split_factor(0.0) == pytest.approx(3.44, abs=0.02)

    conventional = enob_yield.conventional_terms(1.0).means.sum() / enob_yield.eta_terms(10, 1.0).sum()
    assert conventional == pytest.approx(1.114, abs=0.005)


def test_split_count_matches_split_terms():
    analytic = enob_yield.structure_yield(enob_yield.split_terms, SPLIT_COHERENT_SIGMA, 10, 9.0)
    assert analytic == pytest.approx(0.99, abs=1e-3)
    count = enob_yield.instance_yield(1000, SPLIT_COHERENT_SIGMA, 9.0, "split", seed=12)
    assert abs(count - analytic) <= 0.01


@pytest.mark.xfail(strict=False, reason="with the sampler harmonics taken as a fixed power the split terms "
                   "give 99.0% at 1.508%, where 94.6% of 1000 instances pass, because the harmonic adds "
                   "to each instance's INL coherently")
def test_split_count_matches_split_terms_with_harmonics_as_power():
    analytic = enob_yield.structure_yield(enob_yield.split_terms, SPLIT_POWER_SIGMA, 10, 9.0,
                                          coherent_harmonic=False)
    assert analytic == pytest.approx(0.99, abs=1e-3)
    count = enob_yield.instance_yield(1000, SPLIT_POWER_SIGMA, 9.0, "split", seed=12)
    assert abs(count - analytic) <= 0.01


def test_split_count_matches_split_terms_without_harmonics():
    sigma = 0.018052
    analytic = enob_yield.structure_yield(enob_yield.split_terms, sigma, 10, 9.0, noise_lsb=WHITE_NOISE)
    assert analytic == pytest.approx(0.99, abs=2e-3)
    count = enob_yield.instance_yield(1000, sigma, 9.0, "split", seed=13, noise_lsb=WHITE_NOISE)
    assert abs(count - analytic) <= 0.01


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def test_ideal_quantiser_on_model_record():
    rng = np.random.default_rng(3)
    for _ in range(8):
        offset = rng.uniform(-0.5, 0.5)
        record = enob_yield.sine_record(rng, 1, offset_lsb=offset)[0]
        codes = np.clip(np.floor(record) + 512, 0, 1023)
        assert measure.enob_bits(codes, enob_yield.RECORD_CYCLES) == pytest.approx(9.83, abs=0.02)


def test_matched_split_array_is_an_ideal_quantiser():
    enob = enob_yield.instance_enob(8, 0.0, "split", seed=7, noise_lsb={})
    assert np.all(np.abs(enob - 9.83) < 0.02)
