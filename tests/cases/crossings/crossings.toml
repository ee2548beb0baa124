# crossings of the crossings-table tests
include = ["tests/cases/crossings/limits.toml"]

# Slow and cold.
[[corner]]
name = "a_cold"
process = "ss"
vdd = 1.71
temp = -20

# Fast and hot,
# at low supply.
[[corner]]
name = "b_hot"
process = "ff"
vdd = 1.71
temp = 85
res = "high"
cap = "high"
