# A pin placed beyond the cell's right edge.
# expect: pin Y at track \(40, 5\) is not inside the cell
# stage: generate
name = "exs_hd__inv_1"
inputs = ["A"]
outputs = ["Y"]

[pins]
A = [0, 3]
Y = [40, 5]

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
