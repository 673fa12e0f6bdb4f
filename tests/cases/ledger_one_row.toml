# A ledger case for tests/test_ledger.py: one (condition, row) pair, as the ledger in force writes it.
# Against ledger_figures.toml its rows are exactly the figures that fail; `make release` refuses it.

[[typical]]
condition = "tt/nom/nom/1.2V/27C"
rows = ["noise"]
reason = """Planted: noise above the limit in force at typical."""
