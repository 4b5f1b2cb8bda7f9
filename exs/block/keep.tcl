# Before floorplan's buffer removal and the resizer: keep every instance whose master or name matches one of
# EXS_KEEP's Tcl globs (config.mk: our library) as generated (none swapped for another drive, resized or removed).
foreach inst [[ord::get_db_block] getInsts] {
  set m [[$inst getMaster] getName]
  foreach pat $::env(EXS_KEEP) {
    if {[string match $pat $m] || [string match $pat [$inst getName]]} { $inst setDoNotTouch 1 }
  }
}
