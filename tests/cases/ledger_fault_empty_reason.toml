# expect: no reason
# Planted fault: a reason that says nothing.
[[fail]]
condition = "mc seed 1001"
rows = ["noise"]
reason = "  "
