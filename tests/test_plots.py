"""Plots from worker threads (the benches plot inside spice.run_many) and the one-line
failure headline of run_many."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from axeron import plots, spice


def _plot(i, folder):
    fig, ax = plots.subplots(2, 1, figsize=(4, 3), sharex=True)
    for k in range(200):
        ax[0].plot(range(50), [x * (i + k) for x in range(50)], lw=0.5)
    ax[1].set_title(f"plot {i}")
    return plots.save_png(fig, folder / f"p{i}.png", dpi=40)


def _log_plot(i, folder):
    """Log axes: tick labels are mathtext (10^{k}), whose shared parser broke in threads."""
    fig, ax = plots.subplots(figsize=(4, 3))
    ax.semilogx([10 ** (k / 10) for k in range(1, 40)], [k * i for k in range(1, 40)], "o-")
    ax.set_xlabel(r"$\Delta V_{in}$ (mV)")
    ax.set_title(f"log plot {i}")
    return plots.save_png(fig, folder / f"log{i}.png", dpi=40)


def test_log_axis_plots_from_threads(tmp_path):
    with ThreadPoolExecutor(max_workers=8) as ex:
        pngs = list(ex.map(lambda i: _log_plot(i, tmp_path), range(32)))
    for p in pngs:
        assert p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plots_from_threads(tmp_path):
    with ThreadPoolExecutor(max_workers=8) as ex:
        pngs = list(ex.map(lambda i: _plot(i, tmp_path), range(16)))
    for p in pngs:
        assert p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_run_many_names_a_failure():
    def bad_blank():
        raise ValueError("\nsecond line names the cause")

    def bad_empty():
        raise AssertionError()

    def good():
        return 1

    lines = []
    with pytest.raises(spice.SpiceError) as e:
        spice.run_many([("a", bad_blank), ("b", bad_empty), ("c", good)], workers=2, progress=lines.append)
    assert "  FAILED a: ValueError: second line names the cause" in lines
    assert "  FAILED b: AssertionError" in lines
    assert "  done c" in lines
    assert str(e.value).splitlines()[0] == ("2 of 3 runs failed: a: ValueError: second line names the cause; "
                                           "b: AssertionError")
