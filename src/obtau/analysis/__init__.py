"""Hand analysis: the numbers that size the filter and fix the specification."""
