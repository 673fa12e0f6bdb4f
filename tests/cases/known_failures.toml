# Specification rows that the CI sign-off subset (make test) measures as failing today, by
# condition.  tests/test_signoff_ci.py asserts that the failing set is exactly this one: a new
# failure turns CI red, and so does a row that starts to pass (take it out of this list then).
# Each entry says why; the figures are in build/results after `make test` or `make signoff`,
# and in the datasheet.  This list holds no figure, only where the block fails its specification.

[[fail]]
condition = "fs/high/high/1.26V/-40C"
rows = ["ripple", "band_edge"]
reason = """Cold, high supply, slow NMOS, high resistor and MIM: the trim code chosen at 27 C / 1.2 V (14)
sets the time scale, but the sections' Q moves with temperature and supply (gm/C still moves about 7 %
with supply; the pair gm against the core's L = 1 um devices): the magnitude peaks just past 1 dB
(1.31 dB) and the band edge falls to about 4 MHz.  Delay swing 87 % and current 494 uA pass."""

[[fail]]
condition = "ss/nom/high/1.14V/85C"
rows = ["ripple", "band_edge", "active_current", "hd3"]
reason = """Hot, low supply, slow devices, high MIM: the trim asks for a high code (12), the PMOS loads
lose headroom at 1.14 V and 85 C, A0 falls, section Q departs from the value gq was compensated for
and the magnitude peaks (ripple about 5.5 dB); the current at that code exceeds 500 uA (681 uA);
with the reduced headroom HD3 is -39.7 dBc, just past the limit."""

[[fail]]
condition = "mc seed 1001"
rows = ["ripple", "band_edge", "noise"]
reason = """Mismatch: the input pairs' and loads' offsets (tens of mV at the output, pseudo-differential
pairs integrate their DC current errors) shift the integrator operating points and the sections' Q;
ripple 1.03 dB; noise above the limit as at typical (thermal floor of the cells plus flicker of the
input devices, milestone 2 finding)."""

[[fail]]
condition = "mc seed 1002"
rows = ["ripple", "band_edge", "noise", "hd3"]
reason = """Mismatch as seed 1001 (ripple 1.21 dB); the output offset adds HD2/HD3 (HD3 about -30 dBc);
noise as at typical."""

[[fail]]
condition = "mc seed 1003"
rows = ["ripple", "band_edge", "active_current", "noise", "hd3"]
reason = """Mismatch: output offset drives HD3 past -40 dBc (-33 dBc) and the sections' Q apart (ripple
1.23 dB); trim code 11 raises the bias current past 500 uA (510 uA); noise as at typical."""

[[fail]]
condition = "mc seed 1004"
rows = ["noise", "hd3"]
reason = """Mismatch: output offset drives HD3 to about -38.9 dBc; noise as at typical."""

# ---- post-layout (tests/test_postlayout.py): the extracted netlist at typical and the CI corners ----

[[postlayout]]
condition = "tt/nom/nom/1.2V/27C"
rows = ["noise"]
reason = """Noise 386 uVrms as in the schematic (387 uVrms): the cells' white floor (about 110 nV/rtHz,
rising toward 10 MHz) alone integrates to about 350 uVrms, and the input devices' flicker (corner
near 200 kHz) adds the rest; the limit in force is 340 uVrms.  Everything else passes at the mid
code 8: swing 98.1 %, linearity 5.9 %, ripple 0.36 dB, current 473 uA."""

[[postlayout]]
condition = "fs/high/high/1.26V/-40C"
rows = ["ripple", "band_edge", "hd3"]
reason = """As in the schematic at this corner (code 14): the sections' Q drifts cold at high supply,
ripple 1.28 dB, band edge 3.9 MHz.  HD3 -39.1 dBc, 1.7 dB worse than the schematic's -40.8 dBc at the
same code; the cause in the extracted part is not yet found."""

[[postlayout]]
condition = "ss/nom/high/1.14V/85C"
rows = ["ripple", "band_edge", "active_current"]
reason = """As in the schematic at this corner (headroom of the PMOS loads at 1.14 V and 85 C at trim code
12): ripple about 5.4 dB, band edge 1.2 MHz, current 682 uA.  HD3 -40.3 dBc passes here, where the
schematic gives -39.7 dBc."""

# ---- typical (tests/test_typical.py): the schematic at the typical condition ----

[[typical]]
condition = "tt/nom/nom/1.2V/27C"
rows = ["noise"]
reason = """Milestone 2 open: noise 388 uVrms against the limit in force of 340 uVrms (brief 250).  The
cells' white floor (about 110 nV/rtHz, rising toward 10 MHz) alone integrates to about 350 uVrms and
the input devices' flicker (corner near 200 kHz) adds the rest.  Every other row passes at typical
(swing 101 %, linearity 6.1 %, ripple 0.22 dB, band edge 16.3 MHz, current 472 uA, HD3 -44.0 dBc)."""
