# expect: no rows
# Planted fault: an entry whose rows all pass stays behind with an empty list.
[[postlayout]]
condition = "tt/nom/nom/1.2V/27C"
rows = []
reason = "Planted."
