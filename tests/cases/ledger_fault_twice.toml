# expect: row 'ripple' is listed twice
# Planted fault: one (condition, row) pair in two entries of a section.
[[fail]]
condition = "mc seed 1002"
rows = ["ripple", "noise"]
reason = "Planted."

[[fail]]
condition = "mc seed 1002"
rows = ["ripple"]
reason = "Planted, again."
