"""Synthesis: prescribed group delay -> E(s) -> all-pass sections -> scaled integrator values."""

from .henk import Synthesis, SynthesisError, synthesize  # noqa: F401
