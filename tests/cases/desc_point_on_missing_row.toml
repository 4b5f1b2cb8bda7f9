# expect: slot s1 has no p row
# stage: generate
name = "exs_hd__inv_1"
inputs = ["A"]
outputs = ["Y"]

[pins]
A = [0, 3]
Y = [1, 1]

[[stack]]
gates = ["A"]
n = ["VGND", "Y"]
p = []
wn = 0.65

[[route]]
net = "Y"
layer = "li1"
path = ["s1.n", "s1.p"]
