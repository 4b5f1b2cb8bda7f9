# expect: pins \['B'\] touch no device
# stage: parse
name = "exs_hd__inv_1"
inputs = ["A", "B"]
outputs = ["Y"]

[pins]
A = [0, 3]
Y = [1, 5]
B = [2, 3]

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
