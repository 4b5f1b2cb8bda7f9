# A valid pair of inverters drawn with a one-row break (tests/test_density.py damages it): the nfet
# strips break (X and Y differ), the pfet strip runs on through the shared VPWR. B's inverter has its
# drains on opposite sides; Y climbs from its nfet drain over the nfet to its pfet drain, above the VGND
# strap kept to one low licon with li.5 on its sides (VGND<1s).
name = "exs_hd__inv2_1"
inputs = ["A", "B"]
outputs = ["X", "Y"]
li5 = "auto"

[pins]
A = [1, 3]
B = [2, 3]
X = [0, 1]
Y = [3, 4]

[[stack]]
gates = ["A"]
n = ["X", "VGND"]
p = ["X", "VPWR"]
wn = 0.65
wp = 1.0
pad = [0.21]

[[stack]]
gates = ["B"]
n = ["Y", "VGND<1s"]
p = ["VPWR", "Y"]
wn = 0.65
wp = 1.0
join = "p"
pad = [-0.21]

[[route]]
net = "X"
layer = "li1"
path = ["s0.n", "s0.p"]

[[route]]
net = "Y"
layer = "li1"
path = ["s2.n", "s2@0.8", "s3@0.8", "s3.p"]
