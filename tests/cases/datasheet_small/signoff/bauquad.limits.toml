kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vdda = 1.5}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vdda = 1.425}

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vdda = 1.575}

[[spec]]
name = "gain"
figure = "vco.gain_db"
max = 10
unit = "dB"
about = "ring gain"

[[spec]]
name = "ripple"
figure = "model.ripple_ps"
max = 4
unit = "ps"
about = "ripple over bands"

[[spec]]
name = "reach"
figure = "vco.reach_mhz"
min = 600
unit = "MHz"
about = "highest band reaches 600 MHz"

[[spec]]
name = "duty"
figure = "qbuf.duty_pct"
min = 45
max = 55
unit = "%"
about = "duty of each phase"

[[spec]]
name = "quad"
figure = "quad.error_deg"
max = 2.5
unit = "deg"
samples = 3
about = "quadrature error with mismatch"

[[spec]]
name = "jitter"
figure = "model.jitter_rms_ps"
max = 10
unit = "ps"
corners = ["ss"]
reason = "slow corner only"
about = "random jitter, an estimate"

[[spec]]
name = "setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow prints the worst of its slow and fast corners"
about = "worst setup slack"

[[spec]]
name = "hold"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow prints the worst of its slow and fast corners"
about = "worst hold slack"

[[spec]]
name = "locked"
figure = "lock.locked"
min = 1
corners = ["tt"]
reason = "typical corner only"
about = "reaches lock"

[[spec]]
name = "supply_stretch"
figure = "model.supply_ps"
max = 7
unit = "ps"
stretch = true
