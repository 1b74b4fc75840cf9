import numpy as np

SEED = 20260


def draw(count, sigma_gm, sigma_capacitance=0.0, seed=SEED):
    """Relative errors of the four Gm (lp1's and the three of bp2, each the mean of its two cells) and of
    C1, Ca and Cb, one row a sample. The seed is fixed so that a rerun repeats every sample."""
    generator = np.random.default_rng(seed)
    cells = generator.normal(0.0, sigma_gm, size=(count, 8))
    gm = (cells[:, 0::2] + cells[:, 1::2]) / 2
    capacitance = generator.normal(0.0, sigma_capacitance, size=(count, 3))
    return gm, capacitance


def centre_spread(parameters, count=200, sigma_gm=0.02, sigma_capacitance=0.0, seed=SEED):
    """In-to-bp peak frequency of the ideal channel over the samples of one draw."""
    from .response import band_pass, first_order, peak

    gm_errors, capacitance_errors = draw(count, sigma_gm, sigma_capacitance, seed)
    gm = 2 * parameters.gm
    centres = np.empty(count)
    for k in range(count):
        lp, g1, gq, g2 = gm * (1 + gm_errors[k])
        c1, ca, cb = np.array([parameters.c1, parameters.ca, parameters.cb]) * (1 + capacitance_errors[k])

        def response(f):
            return first_order(f, lp, c1) * band_pass(f, g1, g2, gq, ca, cb)

        centres[k] = peak(response, np.sqrt(g1 * g2 / (ca * cb)) / (2 * np.pi))[0]
    return centres
