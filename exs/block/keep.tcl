# Before floorplan's buffer removal and the resizer: keep every instance of the library as generated
# (no cell of ours swapped for another drive or removed), so the block holds every cell.
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match exs_hd__* [[$inst getMaster] getName]]} { $inst setDoNotTouch 1 }
}
