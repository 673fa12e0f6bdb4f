# The brief's table, as issue 2 states it: the specification file must hold every row
# with exactly this figure as its `brief`.  (kind: max = "<=", min = ">=", nominal = "=")
supply = { kind = "nominal", brief = 1.2, unit = "V" }
active_current = { kind = "max", brief = 500.0, unit = "uA" }
band_edge = { kind = "min", brief = 10.0, unit = "MHz" }
delay_swing = { kind = "min", brief = 80.0, unit = "%" }
linearity = { kind = "max", brief = 8.0, unit = "%" }
ripple = { kind = "max", brief = 1.0, unit = "dB" }
noise = { kind = "max", brief = 250.0, unit = "uVrms" }
hd3 = { kind = "max", brief = -40.0, unit = "dBc" }
psrr = { kind = "min", brief = 30.0, unit = "dB" }
enable_time = { kind = "max", brief = 2.0, unit = "us" }
off_current = { kind = "max", brief = 100.0, unit = "nA" }
area = { kind = "max", brief = 0.12, unit = "mm2" }
