# expect: needs k gates and k\+1 slots in each row
# stage: parse
name = "exs_hd__inv_1"
inputs = ["A"]
outputs = ["Y"]

[pins]
A = [0, 3]
Y = [1, 5]

[[stack]]
gates = ["A"]
n = []
p = []
wn = 0.65
wp = 1.0

[[route]]
net = "Y"
layer = "li1"
path = ["s1.n", "s1.p"]
