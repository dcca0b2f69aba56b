# Two crossings and two benches

[[case]]
name = "ss_cold"
corner = "ss"
at = { temp = 0 }
about = "slow process at 0 C"

[[case]]
name = "ff_low_supply"
corner = "ff"
at = { vdd = 0.665, rscale = 1.2 }
about = "fast process at 0.665 V with resistors 20 % high"

[[bench]]
name = "ring"
block = "Ring oscillator"

[[bench.figure]]
name = "fmin_ghz"
label = "Lowest frequency"
row = "band_low"

[[bench.figure]]
name = "overlap_min_pct"
label = "Least overlap"
row = "band_width"

[[bench.figure]]
name = "drift_pct"
label = "Band drift"
unit = "%"
max = 1.5

[[bench.figure]]
name = "drift_pct"
label = "Band drift at threshold 235"
unit = "%"
max = 3.0

[[bench.figure]]
name = "search_threshold"
label = "Search threshold"
shown = true

[[bench]]
name = "pump"
block = "Charge pump"
slots = 2

[[bench.figure]]
name = "step_max_pct"
label = "Largest step between codes"
unit = "%"
max = 6.5
strict = true

[[bench.figure]]
name = "reset_width_ps"
label = "Reset pulse"
unit = "ps"
min = 30
max = 40
