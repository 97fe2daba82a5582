Noise tests that passed at any density
======================================

The first tests of the chopped flicker fold compared folded densities of about 1e-16 V^2/Hz with
``pytest.approx(expected, rel=...)``. Beside the relative tolerance, ``pytest.approx`` keeps its
default absolute tolerance of 1e-12, which is four orders above every density in those tests, so
a fold with twice the weights or with a harmonic left out still passed. The existing test of the
flicker split had the same flaw to a lesser degree: its expected variance is 1.4e-12 V^2, so it
accepted errors of about 70 %.

Fix: every comparison of a density or variance in tests/test_noise.py gives ``abs=0``. The fold's
tests were then run against a fold with doubled weights, with the first harmonic missing, with
harmonic 5, 51 or 401 missing, and with the weights halved, and each of those failed at least one
test.
