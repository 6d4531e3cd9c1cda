# A hand-written signoff configuration of the datasheet's tests: its own rows (the half-rate mode's), one
# at tt alone and one at every corner.
[[spec]]
name = "mode_energy"
figure = "lane.mode_energy_pj"
max = 2.0
unit = "pJ/bit"
corners = ["tt"]
reason = "at the typical corner"
about = "energy per bit in the mode"

[[spec]]
name = "mode_ui_spread"
figure = "corrector.mode_ui_spread_ps"
max = 3
unit = "ps"
about = "the mode's UI spread"
