# expect: unknown key row
# Planted fault: `row` for `rows`, beside the right key, would hide the misspelt list.
[[typical]]
condition = "tt/nom/nom/1.2V/27C"
rows = ["noise"]
row = ["ripple"]
reason = "Planted."
