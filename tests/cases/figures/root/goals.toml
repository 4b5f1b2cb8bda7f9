[[goal]]
issue = 1
reader = "sites"
what = "width"
cells = ["exs_hd__met_1", "exs_hd__wide_1", "exs_hd__absent_1"]
max = 8
unit = "sites"
report = "lef/exs_hd.lef"
target = "lef"

[[goal]]
issue = 2
reader = "dot_eval"
what = "worst evaluate delay"
cells = ["exs_hd__fast_1", "exs_hd__slow_1"]
max = 0.9
unit = "x a21o_1"
report = "reports/compare_dot.md"
target = "compare-dot"

[[goal]]
issue = 3
reader = "ci_minutes"
what = "make test"
cores = 2
max = 30
unit = "min"
report = "README.md"
target = "ci-times"

[[goal]]
issue = 4
reader = "ks16"
what = "eval delay"
column = "eval delay / hd-only"
cells = ["domino", "odd/even"]
max = 0.5
unit = "x hd-only"
report = "reports/ks16.md"
target = "blocks"
