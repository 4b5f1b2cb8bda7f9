Inputs for tests/test_liberty.py. The damaged Liberty files are made at test time from copies of
the committed lib/ (a delay table halved, a cell renamed, pg types swapped, a function changed, a
brace dropped); broken.lib here is a hand-written library with a syntax error.

For tests/test_liberty_dynamic.py: `dyn_d3l.v` (a D3L-form cell's stateful model) and `dyn_d3l.cdl`
(its port list) define the hand-written case cell exs_hd__case_d3l_1; `dyn_d3l_ok.lib` holds exactly
its one-way arcs and statetable (the model's, `exs.char.cell.statetable`), `dyn_d3l_swapped.lib` the same with the GJ -> G arc turned round (must be caught by
the arc check and by OpenSTA).
