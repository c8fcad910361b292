* skim_sink: first-cut placeholder, replaced by the block's design
.subckt skim_sink INT SUMX DUMPX REFX IREF VG VDD VSS
.ends skim_sink
