# A valid cell for two contact forms hd uses (tests/test_density.py checks and damages it): the
# C-element core A, B stands at the uncontacted pitch (0.36, poly.1a + poly.2) across its series nodes
# although both gates are contacted, their pads jogged apart to the pad pitch; the two fingers of the
# Y inverter share ONE contact through a poly bridge (the pad jogged toward the bare second gate, closer
# than poly.2 to it: the generator joins the two).
# Y (the core's two drains and the inverter's contact) is on met1.
name = "exs_hd__celem_1"
inputs = ["A", "B"]
outputs = ["Z"]
li5 = "auto"
bare = [3]
tall = [2]                   # the bridge contact: li.5 top and bottom, clear of the Z straps

[pins]
A = [0, 3]
B = [2, 3]
Z = [3, 1]

[[stack]]                    # Y = C(A, B) without keeper: s0 g0(A) s1 g1(B) s2
gates = ["A", "B"]
n = ["Y", "_m", "VGND"]
p = ["VPWR", "_j", "Y"]
wn = 0.65
wp = 1.0
pad = [-0.06, 0.06]

[[stack]]                    # Z = INV(Y), two fingers: s3 g2 s4 g3 s5
gates = ["Y", "Y"]
n = ["Z", "VGND", "Z"]
p = ["Z", "VPWR>1s", "Z"]
wn = 0.65
wp = 1.0
pad = [0.15, 0]

[[route]]
net = "Y"
layer = "met1"
path = ["s0@0.55", "s0@2.05", "s2@2.05"]
mcon = ["s0@0.55", "s2@2.05"]

[[route]]
net = "Y"
layer = "met1"
path = ["s2@2.05", "g2@2.05", "g2"]
mcon = ["g2"]

[[route]]
net = "A"
layer = "li1"
path = ["g0@1.19", "t0@1.19"]

[[route]]
net = "B"
layer = "li1"
path = ["g1@1.19", "t2@1.19"]

[[route]]
net = "Z"
layer = "li1"
path = ["s3.n", "s3.p"]

[[route]]
net = "Z"
layer = "li1"
path = ["s5.n", "s5.p"]

[[route]]                    # the two Z drains, over the VPWR strap kept to its top licon
net = "Z"
layer = "li1"
path = ["s3@1.75", "s5@1.75"]
