# Three rows for benches/wires.py: a lone max, both bounds, a lone min
[[spec]]
name = "power"
figure = "lock.power_mw"
max = 10
unit = "mW"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 1
max = 10
unit = "MHz"

[[spec]]
name = "reach"
figure = "vco.fmax_ghz"
min = 4.5
unit = "GHz"
