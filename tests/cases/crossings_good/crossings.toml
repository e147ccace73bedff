kind = "models"
kit = "sky130"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "step"
deck = "benches/step.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "cross"
process = "fs"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "transimpedance"
figure = "ac.zt_dbohm"
min = 60
unit = "dBohm"

[[spec]]
name = "overshoot_25f"
figure = "step.overshoot_pct"
max = 10
unit = "%"
at = {cj = "25f"}

[[spec]]
name = "stability_rgc"
figure = "loop.pm_rgc_deg"
min = 45
unit = "deg"
at = {cj = ["25f", "400f"]}

[[spec]]
name = "supply_gain_100m"
figure = "psrr.supply_gain_100m"
max = 0.1
