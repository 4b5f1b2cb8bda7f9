[[goal]]
issue = 1
reader = "sites"
what = "width"
cells = ["exs_hd__met_1"]
unit = "sites"
report = "lef/exs_hd.lef"
target = "lef"
