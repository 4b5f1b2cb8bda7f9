# After the power grid: global_connect skips dont_touch instances, so connect their supplies too.
set kept {}
foreach inst [[ord::get_db_block] getInsts] {
  if {[$inst isDoNotTouch]} { lappend kept $inst; $inst setDoNotTouch 0 }
}
global_connect
foreach inst $kept { $inst setDoNotTouch 1 }
