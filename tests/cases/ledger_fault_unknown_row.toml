# expect: row 'nosie' is not a row of the specification
# Planted fault: a misspelt row would never match a measured failure.
[[typical]]
condition = "tt/nom/nom/1.2V/27C"
rows = ["nosie"]
reason = "Planted."
