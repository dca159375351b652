"""One way to make and write a matplotlib figure as a PNG (every bench's plots end here).

Figures are plain `matplotlib.figure.Figure` objects on their own Agg canvas, never
pyplot's global figure manager: the benches plot from worker threads (spice.run_many),
and pyplot's shared state is not thread-safe (two stretch runs plotting at once failed).
Layout and drawing hold one lock (_DRAW): mathtext's parser is shared too."""
import threading
from pathlib import Path

# matplotlib's text layout is not thread-safe either: mathtext's parser (log-axis tick
# labels such as 10^{2}) is shared, and two stretch runs drawing at once failed with
# "ValueError: ^" in CI. Every layout and draw goes through this lock.
_DRAW = threading.RLock()


def subplots(*args, **kw):
    """(fig, axes) as pyplot.subplots gives, on a private Agg canvas; figsize in kw."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    fig = Figure(figsize=kw.pop("figsize", None))
    FigureCanvasAgg(fig)
    return fig, fig.subplots(*args, **kw)


def save_png(fig, png, dpi: int = 90) -> Path:
    """Lay out `fig`, write it to `png` (folders made); return the path."""
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    with _DRAW:
        fig.tight_layout()
        fig.savefig(png, dpi=dpi)
    return png
