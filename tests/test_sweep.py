import pytest

from scripts import loop_model


def test_grid_at_the_bench_amplitude_is_the_bench_grid():
    assert loop_model.sweep_hz(0.2) == loop_model.SWEEP_HZ
    assert loop_model.sweep_hz() == loop_model.SWEEP_HZ


def test_grid_moves_as_one_over_the_amplitude():
    for low, high in zip(loop_model.sweep_hz(0.4), loop_model.sweep_hz(0.1)):
        assert high == pytest.approx(4 * low)
    assert loop_model.sweep_hz(0.4)[5] == pytest.approx(loop_model.SWEEP_HZ[5] / 2)


@pytest.mark.parametrize("amplitude", [0.0, -0.2, float("nan")])
def test_grid_refuses_an_amplitude_that_is_not_positive(amplitude):
    with pytest.raises(loop_model.ModelError):
        loop_model.sweep_hz(amplitude)
