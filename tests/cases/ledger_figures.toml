# Figures as the tests leave them in build/ci/ledger/<section>.json (ledger.record), written here
# by hand for tests/test_ledger.py.  Against the limits in force: at typical only noise fails; in
# the CI subset the cold corner's ripple fails and seed 1001's simulation broke.

[typical]
figures = [
  { condition = "tt/nom/nom/1.2V/27C", row = "delay_swing", value = 98.1 },
  { condition = "tt/nom/nom/1.2V/27C", row = "ripple", value = 0.36 },
  { condition = "tt/nom/nom/1.2V/27C", row = "active_current", value = 473.0 },
  { condition = "tt/nom/nom/1.2V/27C", row = "noise", value = 387.0 },
  { condition = "tt/nom/nom/1.2V/27C", row = "hd3", value = -45.2 },
]

[fail]
figures = [
  { condition = "fs/high/high/1.26V/-40C", row = "ripple", value = 1.31 },
  { condition = "fs/high/high/1.26V/-40C", row = "active_current", value = 494.0 },
  { condition = "mc seed 1001", row = "hd3", value = 1e9, simulation_failed = true },
]

[postlayout]
figures = [
  { condition = "tt/nom/nom/1.2V/27C", row = "ripple", value = 0.36 },
  { condition = "tt/nom/nom/1.2V/27C", row = "linearity", value = 5.9 },
]
