"""Transistor-level cells (Hdl21 generators): devices, transconductor, bias, biquad, top."""
