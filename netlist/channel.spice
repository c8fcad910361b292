* channel: one column of the skimming readout, every block on transistors
.include di_input.spice
.include skim_sink.spice
.include mirror_array.spice
.include integrator.spice
.include reset_ref.spice
.include strongarm.spice
.include bias.spice
.include ctrl.spice

.subckt channel DET VTGT IREF CLK RST_N TRIM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 DONE VDD VSS
Xdi   DET INT VTGT di_input
Xsink INT SUMX DUMPX REFX IREF VG VDD VSS skim_sink
Xarr  VG REFX SUMX DUMPX T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+     TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14
+     B0 B1 B2 B3 BB0 BB1 BB2 BB3 HALF HALFB IAUX VSS mirror_array
Xint  INT VOS VTGT VOR VRST RSTB IBSF VDD VSS integrator
Xref  VTGT VRST FB FB IBOTA VDD VSS reset_ref   $ FBO and FBI joined here: the loop-break pair of the stability bench
Xcmp  VOS VOR STB CMP VDD VSS strongarm
Xbias IAUX IBSF IBOTA VDD VSS bias
Xctrl CLK RST_N TRIM CMP RSTB STB T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+     TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14
+     B0 B1 B2 B3 BB0 BB1 BB2 BB3 HALF HALFB
+     CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 DONE VDD VSS ctrl
.ends channel
