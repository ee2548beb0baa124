# limits of the crossings-table tests
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "delay"
figure = "fast.delay_ns"
unit = "ns"
max = 4

[[spec]]
name = "delay_stretch"
figure = "fast.delay_ns"
unit = "ns"
max = 2
stretch = true

[[spec]]
name = "headroom"
figure = "op.vsd_v"
unit = "V"
min = 0.15

[[spec]]
name = "spread"
figure = "op.spread_mv"
max = 5
samples = 40
