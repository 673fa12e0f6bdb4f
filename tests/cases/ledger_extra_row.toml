# Planted fault for the exact-set checks (tests/test_ledger.py, and by hand
# `OBTAU_LEDGER=tests/cases/ledger_extra_row.toml pytest tests/test_typical.py`): the typical
# section lists ripple, which passes at typical; the check must say the row now passes.

[[typical]]
condition = "tt/nom/nom/1.2V/27C"
rows = ["noise", "ripple"]
reason = """Planted: ripple is listed but passes."""
