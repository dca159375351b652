"""One way to write a matplotlib figure as a PNG (every bench's plots end here)."""
from pathlib import Path


def save_png(fig, png, dpi: int = 90) -> Path:
    """Lay out `fig`, write it to `png` (folders made), close it; return the path."""
    import matplotlib.pyplot as plt
    fig.tight_layout()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=dpi)
    plt.close(fig)
    return png
