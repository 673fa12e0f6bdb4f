# expect: missing key reason
# Planted fault: every figure not met says why.
[[fail]]
condition = "mc seed 1001"
rows = ["noise"]
