# expect: missing 'stack'
# stage: parse
name = "exs_hd__inv_1"
inputs = ["A"]
outputs = ["Y"]

[pins]
A = [0, 3]
Y = [1, 5]


[[route]]
net = "Y"
layer = "li1"
path = ["s1.n", "s1.p"]
