# A made-up signoff configuration of the project's shape for the cost tables' tests
# (tests/test_cost.py, tests/test_ci_cost.py): a bench read at every corner and at ss alone, a
# no_corners bench read at tt, a fault at an ss row, a fault at a tt row.
include = "signoff/t.limits.toml"
[[bench]]
name = "blocks"
command = "true"
[[bench]]
name = "logic"
command = "true"
no_corners = "no corner bears on it"
[[fault]]
patch = "tests/faults/tail_short.patch"
fails = "spec:swing"
[[fault]]
name = "count_cleared"
patch = "tests/faults/other.patch"
fails = "spec:failures"
