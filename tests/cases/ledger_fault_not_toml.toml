# expect: not valid TOML
# Planted fault: a broken table header.
[[typical]
condition = "tt/nom/nom/1.2V/27C"
rows = ["noise"]
reason = "Planted."
