[[goal]]
issue = 1
reader = "guess"
what = "width"
cells = ["exs_hd__met_1"]
max = 8
unit = "sites"
report = "lef/exs_hd.lef"
target = "lef"
