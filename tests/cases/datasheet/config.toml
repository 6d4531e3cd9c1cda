# A hand-written signoff configuration of the datasheet's tests, with one row of its own (a row of the
# half-rate mode's table kept in the configuration, at tt alone); the case's limits file holds the
# mode's other row, judged at every corner.
[[spec]]
name = "mode_energy"
figure = "lane.mode_energy_pj"
max = 2.0
unit = "pJ/bit"
corners = ["tt"]
reason = "at the typical corner"
about = "energy per bit in the mode"
