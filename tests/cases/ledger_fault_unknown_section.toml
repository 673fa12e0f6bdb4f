# expect: unknown section [[postlayot]]
# Planted fault: a misspelt section would be read by no test, and its rows never checked.
[[postlayot]]
condition = "tt/nom/nom/1.2V/27C"
rows = ["noise"]
reason = "Planted."
