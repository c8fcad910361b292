* mirror_array: first-cut placeholder, replaced by the block's design
.subckt mirror_array VG REFX SUMX DUMPX T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 B0 B1 B2 B3 BB0 BB1 BB2 BB3 HALF HALFB IAUX VSS
.ends mirror_array
