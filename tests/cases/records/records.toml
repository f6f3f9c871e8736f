# a records configuration with two corners, for tests/test_records.py
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = 0

[[cell]]
name = "fixgain"
layout = "build/gds/fixgain.gds"

[[bench]]
name = "step"
deck = "benches/records/step.sp"

[[bench]]
name = "response"
deck = "benches/records/response.sp"

[[spec]]
name = "step_overshoot"
figure = "step.overshoot_pct"
stretch = true

[[spec]]
name = "response_bandwidth"
figure = "response.bw_ghz"
min = 6.0
stretch = true
