* Hand-written for tests/test_liberty_dynamic.py: the port list of the case cell (inputs, supplies,
* outputs); the Liberty checks read only the pins from it.
.SUBCKT exs_hd__case_d3l_1 GI PI GJ PJ VGND VNB VPB VPWR G P
.ENDS
