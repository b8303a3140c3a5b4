# ------------------------------------------------------------------
# __init__.py  measurement code of the benches
# ------------------------------------------------------------------

__all__ = ["db", "im3_dbc", "load_wrdata", "tone", "tones"]


# Load measure.fourier on first use, so that `python3 -m measure.fourier` runs it once.
def __getattr__(name):
    if name in __all__:
        from . import fourier
        return getattr(fourier, name)
    raise AttributeError(f"module 'measure' has no attribute {name!r}")
