# Before clock-tree synthesis: CTS reconnects the domino CLK pins to its buffers, which dont_touch forbids;
# keep.tcl marks the cells again after it.
foreach inst [[ord::get_db_block] getInsts] { $inst setDoNotTouch 0 }
