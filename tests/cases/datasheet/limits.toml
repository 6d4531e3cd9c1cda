# A hand-written limits file of the datasheet's tests: a lower, an upper and a window limit, a stretch
# row, rows at one corner, and a row (eye) that the case's report lacks and the case's pending names.
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {res_scale = 1.0, cap_scale = 1.0, wire_scale = 1.0}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 100
params = {res_scale = 1.15, cap_scale = 1.10, wire_scale = 1.0}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 0
params = {res_scale = 0.85, cap_scale = 0.90, wire_scale = 1.0}

[[spec]]
name = "swing"
figure = "blocks.swing_mvppd"
min = 300
unit = "mVppd"
corners = ["ss"]
reason = "at the slow corner"
about = "DC swing"

[[spec]]
name = "zout"
figure = "blocks.zout_ohm"
min = 47
max = 53
unit = "ohm"
about = "output impedance"

[[spec]]
name = "spread"
figure = "corrector.ui_spread_ps"
max = 3
unit = "ps"
about = "UI spread"

[[spec]]
name = "rl12"
figure = "blocks.rl_12g5_db"
min = 8
unit = "dB"
stretch = true
about = "return loss at 12.5 GHz"

[[spec]]
name = "energy"
figure = "lane.energy_pj"
max = 2.0
unit = "pJ/bit"
corners = ["tt"]
reason = "at the typical corner"
about = "energy per bit"

[[spec]]
name = "errs"
figure = "lane.errors"
max = 0
unit = "bits"
about = "bit errors"

[[spec]]
name = "eye"
figure = "lane.eye_height_mv"
min = 35
unit = "mV"
corners = ["ss"]
reason = "at the slow corner"
about = "far-end eye height"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
unit = "checks"
corners = ["tt"]
reason = "no SPICE corner"
about = "failed checks of the logic bench"

# The half-rate mode's row of the case, named mode_* as the mode's locked rows are.
[[spec]]
name = "mode_ui_spread"
figure = "corrector.mode_ui_spread_ps"
max = 3
unit = "ps"
about = "the mode's UI spread"
