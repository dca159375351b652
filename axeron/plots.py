"""One way to make and write a matplotlib figure as a PNG (every bench's plots end here).

Figures are plain `matplotlib.figure.Figure` objects on their own Agg canvas, never
pyplot's global figure manager: the benches plot from worker threads (spice.run_many),
and pyplot's shared state is not thread-safe (two stretch runs plotting at once failed)."""
from pathlib import Path


def subplots(*args, **kw):
    """(fig, axes) as pyplot.subplots gives, on a private Agg canvas; figsize in kw."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    fig = Figure(figsize=kw.pop("figsize", None))
    FigureCanvasAgg(fig)
    return fig, fig.subplots(*args, **kw)


def save_png(fig, png, dpi: int = 90) -> Path:
    """Lay out `fig`, write it to `png` (folders made); return the path."""
    fig.tight_layout()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=dpi)
    return png
