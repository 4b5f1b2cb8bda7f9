Inputs for tests/test_liberty.py. The damaged Liberty files are made at test time from copies of
the committed lib/ (a delay table halved, a cell renamed, pg types swapped, a function changed, a
brace dropped); broken.lib here is a hand-written library with a syntax error.
