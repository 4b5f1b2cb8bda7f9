# One-row stacks: a domino G half (precharge/footer pair, nfet-only pull-down, pfet-only keeper, inverter).
name = "exs_hd__onerow_1"
inputs = ["CLK", "GI", "PI", "GJ"]
outputs = ["G"]
form = "domino"

[pins]
CLK = [0, 3]
GI = [2, 3]
PI = [3, 3]
GJ = [4, 3]
G = [7, 1]

[[stack]]              # precharge pmos + footer nmos on CLK
gates = ["CLK"]
n = ["VGND", "f"]
p = ["VPWR", "x"]
wn = 0.65
wp = 0.42

[[stack]]              # PDN: f GI x PI m GJ f
gates = ["GI", "PI", "GJ"]
n = ["f", "x", "_m", "f"]
p = []
wn = 0.65

[[stack]]              # keeper
gates = ["G"]
n = []
p = ["x", "VPWR"]
wp = 0.42

[[stack]]              # inverter
gates = ["x"]
n = ["VGND", "G"]
p = ["VPWR", "G"]
wn = 0.42
wp = 1.0
