# A valid buffer drawn with the dense constructs (tests/test_density.py damages it):
# one strip of two widths (notched: 0.42 then 0.65 / 1.0), both gate contacts jogged off their gates
# (A's right, onto its pin track; Y1's left, clear of the X strap) with li.5 on top and bottom because
# they stand closer than the wide form allows, and the power straps kept to one licon at the rail so
# that Y1 runs on li1 over the A pfet from its drains to its gate contact.
name = "exs_hd__buf_1"
inputs = ["A"]
outputs = ["X"]
li5 = "auto"

[pins]
A = [1, 3]
X = [3, 3]

[[stack]]
gates = ["A", "Y1"]
n = ["Y1", "VGND<1", "X"]
p = ["Y1", "VPWR>1", "X"]
wn = [0.42, 0.65]
wp = [0.42, 1.0]
pad = [0.22, -0.13]

[[route]]
net = "Y1"
layer = "li1"
path = ["s0.n", "s0.p"]

[[route]]                    # over the A pfet and the kept VPWR strap's freed lower part
net = "Y1"
layer = "li1"
path = ["s0@1.6", "g1@1.6", "g1"]

[[route]]
net = "X"
layer = "li1"
path = ["s2.n", "s2.p"]
