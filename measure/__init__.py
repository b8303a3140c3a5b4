"""Orpwell measurement code: Fourier amplitude and two-tone IM3 of ngspice records.

The names are loaded from measure.fourier on first use, so that
`python3 -m measure.fourier ...` runs the module only once.
"""

__all__ = ["db", "im3_dbc", "load_wrdata", "tone", "tones"]


def __getattr__(name):
    if name in __all__:
        from . import fourier
        return getattr(fourier, name)
    raise AttributeError(f"module 'measure' has no attribute {name!r}")
