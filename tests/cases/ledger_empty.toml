# A ledger case for tests/test_ledger.py: no figure left unmet.  The release gate accepts it, and it
# holds against ledger_figures.toml only if every figure there passes (it does not: noise fails).
