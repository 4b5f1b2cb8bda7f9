# A valid NAND3 drawn with a raised (staggered) gate contact (tests/test_density.py damages it): the
# three gates stand at the contacted pitch of their shared pfet slots, closer than two contacts of one
# row allow, so B's contact sits in the second row above A's and C's. The pfets are 0.42 wide: the
# raised licon keeps licon.14 (and licon.9 + psd.5a) from them, psdm steps back over it and npc grows up
# over it. Y joins the nfet drain to the two pfet drains on met1.
name = "exs_hd__nand3_1"
inputs = ["A", "B", "C"]
outputs = ["Y"]
li5 = "auto"
raise = [1]

[pins]
A = [1, 3]
B = [1, 4]
C = [3, 3]
Y = [0, 1]

[[stack]]
gates = ["A", "B", "C"]
n = ["Y", "_m1", "_m2", "VGND"]
p = ["Y", "VPWR", "Y", "VPWR"]
wn = 0.65
wp = 0.42

[[route]]
net = "Y"
layer = "met1"
path = ["s0@0.55", "s0@2.15", "s2@2.15"]
mcon = ["s0@0.55", "s0@2.15", "s2@2.15"]

[[route]]
net = "A"
layer = "li1"
path = ["g0", "t1@1.16"]

[[route]]                    # B: from its raised contact over to its pin
net = "B"
layer = "li1"
path = ["g1", "t1@1.7", "t1@1.53"]

[[route]]
net = "C"
layer = "li1"
path = ["g2", "t3@1.16"]

[[route]]                    # li1 under the Y vias on the narrow pfet straps
net = "Y"
layer = "li1"
path = ["s0@2.15"]

[[route]]
net = "Y"
layer = "li1"
path = ["s2@2.15"]
