# Lock plot tests
import numpy as np
import pytest

from benches import lock_plot, measure, model


def test_output_frequency_of_known_periods():
    print("feedback at 250 MHz and then 200 MHz with N = 15")
    edges = np.concatenate([np.arange(5) * 4e-9, 16e-9 + np.arange(1, 4) * 5e-9])
    times, frequency = lock_plot.output_frequency(edges, 15)
    assert times == pytest.approx(edges[1:])
    assert frequency[:4] == pytest.approx([3.75e9] * 4, rel=1e-12)
    assert frequency[4:] == pytest.approx([3.0e9] * 3, rel=1e-12)
    # N enters once, so half the division gives half the frequency
    assert lock_plot.output_frequency(edges, 8)[1][0] == pytest.approx(2.0e9, rel=1e-12)


@pytest.mark.parametrize("edges, message", [
    ([1e-9], "fewer than two"),
    ([], "fewer than two"),
    ([1e-9, 5e-9, 3e-9], "not in time order"),
    ([1e-9, 1e-9], "not in time order"),
])
def test_output_frequency_refuses_bad_edges(edges, message):
    with pytest.raises(measure.MeasureError, match=message):
        lock_plot.output_frequency(edges, 15)


def edges(shift=0.0):
    return {"ref": np.arange(10) * 4e-9, "fb": np.arange(10) * 4e-9 + 1e-12 + shift, "lock": np.array([30e-9])}


def test_same_run_takes_equal_edges_and_refuses_a_change():
    lock_plot.same_run(edges(), edges())
    with pytest.raises(model.ModelError, match="fb edges differ"):
        lock_plot.same_run(edges(), edges(1e-15))
    with pytest.raises(model.ModelError, match="fb edges differ"):
        lock_plot.same_run(edges(1e-15), edges())
    shorter = edges()
    shorter["lock"] = np.array([])
    with pytest.raises(model.ModelError, match="lock edges differ"):
        lock_plot.same_run(edges(), shorter)


def test_missing_fit_file_fails(tmp_path, capsys):
    run = tmp_path / "tt"
    run.mkdir()
    output = tmp_path / "plot.png"
    assert lock_plot.main([str(run), str(output), "--work", str(tmp_path / "work")]) == 1
    assert "missing fit file" in capsys.readouterr().err
    assert not output.exists()
