# A made-up signoff configuration of the project's shape for the cost tables' tests
# (tests/test_cost.py, tests/test_ci_cost.py): a bench read at every corner and at ss alone, a
# no_corners bench read at tt, a fault at an ss row, a fault at a tt row.
kind = "models"
kit = "asap7"
[models]
no_liberty = "a test configuration with no Liberty"
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[corner]]
name = "ff"
[[spec]]
name = "swing"
figure = "blocks.swing_mvppd"
min = 300
corners = ["ss"]
[[spec]]
name = "zout"
figure = "blocks.zout_ohm"
min = 47
[[spec]]
name = "failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
[[spec]]
name = "area"
figure = "term.area_um2"
max = 1
