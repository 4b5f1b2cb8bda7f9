Hand-written inputs for tests/test_report.py: results/ (laid out like build/; not named build/, which .gitignore skips) of one made-up cell exs_hd__tst_1
(two outputs, one arc each, two corners) and of the kit reference. Numbers are arbitrary but distinct,
so the test can find each in the rendered report. The GDS is drawn by the test itself.
Results of the kit reference cell sit under the neutral name KITCELL; the test renames them to the kit cell's name at test time.
