"""Synthesis with our libraries beside hd: OpenROAD-flow-scripts' sky130hd `make synth` (Yosys, ABC) of a
small arithmetic design we wrote (exs/synth/arith.v: adders, a subtractor, comparators, parities), its
config.mk holding the README's flow snippet verbatim (flow.SNIPPET). Which of our static cells ABC
picked, and for each one not picked the hd cell of the same function that won, by area and delay from
both Liberty views (peers): reports/synth.md (`make synth`, python -m exs.synth)."""
