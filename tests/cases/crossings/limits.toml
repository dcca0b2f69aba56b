# Rows that the crossing list's tests read
[[spec]]
name = "band_low"
figure = "ring.fmin_ghz"
max = 5.0
unit = "GHz"

[[spec]]
name = "band_overlap"
figure = "ring.overlap_min_pct"
min = 3
unit = "%"
