kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "hot"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "cold"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "range_low"
figure = "vco.fmin_ghz"
max = 4.99
unit = "GHz"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 36
unit = "mW"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "phase_error_mismatch"
figure = "pump.spe_ps"
min = -40
max = 40
unit = "ps"
samples = 3
statistic = "3sigma"

[[spec]]
name = "output_pulse"
figure = "gate.min_pulse_pct"
min = 40
unit = "%"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "no process corner"

[[spec]]
name = "varactor_upset"
figure = "charge.excursion_ratio"
max = 0.1
stretch = true

[[spec]]
name = "gain_mismatch"
figure = "vco.gain_min"
min = 100
unit = "MHz/V"
samples = 3

[[spec]]
name = "lock_corners"
figure = "loop.locked"
min = 1
