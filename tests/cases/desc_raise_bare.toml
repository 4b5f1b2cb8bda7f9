# expect: are bare: nothing to raise
# stage: parse
# A valid inverter (ok_inv.toml) with one thing broken.
name = "exs_hd__inv_1"
inputs = ["A"]
outputs = ["Y"]
li5 = "auto"
bare = [0]
raise = [0]

[pins]
A = [0, 3]
Y = [1, 5]

[[stack]]
gates = ["A"]
n = ["VGND", "Y"]
p = ["VPWR", "Y"]
wn = 0.65
wp = 1.0

[[route]]
net = "Y"
layer = "li1"
path = ["s1.n", "s1.p"]
