* mirror_array: the sink's common-centroid unit grid, trim legs, M-2M ladder and steering switches
* one unit: three pieces in series, gate on G, bulk on B
.subckt mirror_unit D G S B
XP1 D  G N1 B sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42 $ top piece: W/L 1/40.1 for the unit
XP2 N1 G N2 B sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42 $ middle piece, L <= 20 um bin
XP3 N2 G S  B sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42 $ bottom piece; 80.9 um2 in all
.ends mirror_unit

.subckt mirror_array VG REFX SUMX DUMPX T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 B0 B1 B2 B3 BB0 BB1 BB2 BB3 HALF HALFB IAUX VSS

* reference leg: 50 units, 50 nA at IREF = 50 nA (unit current 1 nA)
XR_r0c02 REFX VG VSS VSS mirror_unit $ names: leg, row and column of the common-centroid grid
XR_r0c03 REFX VG VSS VSS mirror_unit
XR_r0c05 REFX VG VSS VSS mirror_unit
XR_r0c07 REFX VG VSS VSS mirror_unit
XR_r0c08 REFX VG VSS VSS mirror_unit
XR_r0c10 REFX VG VSS VSS mirror_unit
XR_r0c17 REFX VG VSS VSS mirror_unit
XR_r0c18 REFX VG VSS VSS mirror_unit
XR_r0c20 REFX VG VSS VSS mirror_unit
XR_r0c22 REFX VG VSS VSS mirror_unit
XR_r0c23 REFX VG VSS VSS mirror_unit
XR_r0c25 REFX VG VSS VSS mirror_unit
XR_r1c02 REFX VG VSS VSS mirror_unit
XR_r1c03 REFX VG VSS VSS mirror_unit
XR_r1c06 REFX VG VSS VSS mirror_unit
XR_r1c07 REFX VG VSS VSS mirror_unit
XR_r1c09 REFX VG VSS VSS mirror_unit
XR_r1c18 REFX VG VSS VSS mirror_unit
XR_r1c21 REFX VG VSS VSS mirror_unit
XR_r1c22 REFX VG VSS VSS mirror_unit
XR_r1c25 REFX VG VSS VSS mirror_unit
XR_r2c01 REFX VG VSS VSS mirror_unit
XR_r2c04 REFX VG VSS VSS mirror_unit
XR_r2c05 REFX VG VSS VSS mirror_unit
XR_r2c08 REFX VG VSS VSS mirror_unit
XR_r2c18 REFX VG VSS VSS mirror_unit
XR_r2c21 REFX VG VSS VSS mirror_unit
XR_r2c22 REFX VG VSS VSS mirror_unit
XR_r2c25 REFX VG VSS VSS mirror_unit
XR_r3c01 REFX VG VSS VSS mirror_unit
XR_r3c04 REFX VG VSS VSS mirror_unit
XR_r3c05 REFX VG VSS VSS mirror_unit
XR_r3c08 REFX VG VSS VSS mirror_unit
XR_r3c17 REFX VG VSS VSS mirror_unit
XR_r3c19 REFX VG VSS VSS mirror_unit
XR_r3c20 REFX VG VSS VSS mirror_unit
XR_r3c23 REFX VG VSS VSS mirror_unit
XR_r3c24 REFX VG VSS VSS mirror_unit
XR_r4c01 REFX VG VSS VSS mirror_unit
XR_r4c03 REFX VG VSS VSS mirror_unit
XR_r4c04 REFX VG VSS VSS mirror_unit
XR_r4c06 REFX VG VSS VSS mirror_unit
XR_r4c08 REFX VG VSS VSS mirror_unit
XR_r4c09 REFX VG VSS VSS mirror_unit
XR_r4c16 REFX VG VSS VSS mirror_unit
XR_r4c18 REFX VG VSS VSS mirror_unit
XR_r4c19 REFX VG VSS VSS mirror_unit
XR_r4c21 REFX VG VSS VSS mirror_unit
XR_r4c23 REFX VG VSS VSS mirror_unit
XR_r4c24 REFX VG VSS VSS mirror_unit

* fixed leg: 42 units into SUMX, the 42 nA floor of the skim
XF_r0c01 SUMX VG VSS VSS mirror_unit
XF_r0c04 SUMX VG VSS VSS mirror_unit
XF_r0c06 SUMX VG VSS VSS mirror_unit
XF_r0c09 SUMX VG VSS VSS mirror_unit
XF_r0c16 SUMX VG VSS VSS mirror_unit
XF_r0c19 SUMX VG VSS VSS mirror_unit
XF_r0c21 SUMX VG VSS VSS mirror_unit
XF_r0c24 SUMX VG VSS VSS mirror_unit
XF_r1c01 SUMX VG VSS VSS mirror_unit
XF_r1c04 SUMX VG VSS VSS mirror_unit
XF_r1c05 SUMX VG VSS VSS mirror_unit
XF_r1c08 SUMX VG VSS VSS mirror_unit
XF_r1c17 SUMX VG VSS VSS mirror_unit
XF_r1c19 SUMX VG VSS VSS mirror_unit
XF_r1c20 SUMX VG VSS VSS mirror_unit
XF_r1c23 SUMX VG VSS VSS mirror_unit
XF_r1c24 SUMX VG VSS VSS mirror_unit
XF_r2c02 SUMX VG VSS VSS mirror_unit
XF_r2c03 SUMX VG VSS VSS mirror_unit
XF_r2c06 SUMX VG VSS VSS mirror_unit
XF_r2c07 SUMX VG VSS VSS mirror_unit
XF_r2c19 SUMX VG VSS VSS mirror_unit
XF_r2c20 SUMX VG VSS VSS mirror_unit
XF_r2c23 SUMX VG VSS VSS mirror_unit
XF_r2c24 SUMX VG VSS VSS mirror_unit
XF_r3c02 SUMX VG VSS VSS mirror_unit
XF_r3c03 SUMX VG VSS VSS mirror_unit
XF_r3c06 SUMX VG VSS VSS mirror_unit
XF_r3c07 SUMX VG VSS VSS mirror_unit
XF_r3c09 SUMX VG VSS VSS mirror_unit
XF_r3c18 SUMX VG VSS VSS mirror_unit
XF_r3c21 SUMX VG VSS VSS mirror_unit
XF_r3c22 SUMX VG VSS VSS mirror_unit
XF_r3c25 SUMX VG VSS VSS mirror_unit
XF_r4c02 SUMX VG VSS VSS mirror_unit
XF_r4c05 SUMX VG VSS VSS mirror_unit
XF_r4c07 SUMX VG VSS VSS mirror_unit
XF_r4c10 SUMX VG VSS VSS mirror_unit
XF_r4c17 SUMX VG VSS VSS mirror_unit
XF_r4c20 SUMX VG VSS VSS mirror_unit
XF_r4c22 SUMX VG VSS VSS mirror_unit
XF_r4c25 SUMX VG VSS VSS mirror_unit

* upper nibble: 15 unary 1 nA legs (thermometer T0..T14), partners point-symmetric
XU0_r2c12 NU0 VG VSS VSS mirror_unit
XU1_r2c14 NU1 VG VSS VSS mirror_unit
XU2_r1c13 NU2 VG VSS VSS mirror_unit
XU3_r3c13 NU3 VG VSS VSS mirror_unit
XU4_r2c11 NU4 VG VSS VSS mirror_unit
XU5_r2c15 NU5 VG VSS VSS mirror_unit
XU6_r1c12 NU6 VG VSS VSS mirror_unit
XU7_r3c14 NU7 VG VSS VSS mirror_unit
XU8_r1c14 NU8 VG VSS VSS mirror_unit
XU9_r3c12 NU9 VG VSS VSS mirror_unit
XU10_r1c11 NU10 VG VSS VSS mirror_unit
XU11_r3c15 NU11 VG VSS VSS mirror_unit
XU12_r1c15 NU12 VG VSS VSS mirror_unit
XU13_r3c11 NU13 VG VSS VSS mirror_unit
XU14_r2c10 NU14 VG VSS VSS mirror_unit

* lower nibble and half-LSB: the M-2M ladder of one unit's 1 nA, each shunt a 2-unit stack
XLB3a_r1c10 M3 VG NR3 VSS mirror_unit $ b3 shunt on its own root NR3: 500 pA
XLB3b_r3c16 NB3 VG M3 VSS mirror_unit $ b3 shunt, upper unit
XLS1_r0c11 N2 VG NL0 VSS mirror_unit $ series unit into the rest of the ladder
XLR1 NR3 VG VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42 $ b3's root, slot r2 c16: 3 pieces in parallel, 9 units of conductance
XLR2 NR3 VG VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42 $ 3:2 against the rest's root lifts b3 by the stacks' 1.5-2%
XLR3 NR3 VG VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42 $ b3's root
XLR4 NL0 VG VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42 $ the rest's root, centre slot: 2 pieces in parallel
XLR5 NL0 VG VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42 $ the rest's root
XLRU_r4c12 NL0 VG VSS VSS mirror_unit $ the rest's root, one unit more: sets the ladder's full scale against a unary unit
XLB2a_r1c16 M2 VG N2 VSS mirror_unit $ b2 shunt: 250 pA
XLB2b_r3c10 NB2 VG M2 VSS mirror_unit $ b2 shunt
XLS2_r4c15 N3 VG N2 VSS mirror_unit $ series
XLB1a_r0c13 M1 VG N3 VSS mirror_unit $ b1 shunt: 125 pA
XLB1b_r4c13 NB1 VG M1 VSS mirror_unit $ b1 shunt
XLS3_r0c15 N4 VG N3 VSS mirror_unit $ series
XLB0a_r2c09 M0 VG N4 VSS mirror_unit $ b0 shunt: 62.5 pA
XLB0b_r2c17 NB0 VG M0 VSS mirror_unit $ b0 shunt
XLS4_r4c11 N5 VG N4 VSS mirror_unit $ series
XLHa_r0c12 MH VG N5 VSS mirror_unit $ half-LSB shunt: 31.25 pA
XLHb_r4c14 NH VG MH VSS mirror_unit $ half-LSB shunt
XLTa_r0c14 DUMPX VG N5 VSS mirror_unit $ termination: one unit (not two), the last stages' ratios back to 2

* aux leg: 10 units, 10 nA into the bias block's PMOS diode
XA_r0c00 IAUX VG VSS VSS mirror_unit
XA_r0c26 IAUX VG VSS VSS mirror_unit
XA_r1c00 IAUX VG VSS VSS mirror_unit
XA_r1c26 IAUX VG VSS VSS mirror_unit
XA_r2c00 IAUX VG VSS VSS mirror_unit
XA_r2c26 IAUX VG VSS VSS mirror_unit
XA_r3c00 IAUX VG VSS VSS mirror_unit
XA_r3c26 IAUX VG VSS VSS mirror_unit
XA_r4c00 IAUX VG VSS VSS mirror_unit
XA_r4c26 IAUX VG VSS VSS mirror_unit

* steering switches at the legs' drains, nfet_01v8 W 0.42 L 1
XS0  SUMX  T0  NU0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U0 to the skim: on, microvolts at 1 nA; off, ~7 fA at fast_hot
XD0  DUMPX TB0 NU0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U0 to the dump
XS1  SUMX  T1  NU1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U1 to the skim
XD1  DUMPX TB1 NU1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U1 to the dump
XS2  SUMX  T2  NU2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U2 to the skim
XD2  DUMPX TB2 NU2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U2 to the dump
XS3  SUMX  T3  NU3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U3 to the skim
XD3  DUMPX TB3 NU3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U3 to the dump
XS4  SUMX  T4  NU4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U4 to the skim
XD4  DUMPX TB4 NU4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U4 to the dump
XS5  SUMX  T5  NU5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U5 to the skim
XD5  DUMPX TB5 NU5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U5 to the dump
XS6  SUMX  T6  NU6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U6 to the skim
XD6  DUMPX TB6 NU6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U6 to the dump
XS7  SUMX  T7  NU7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U7 to the skim
XD7  DUMPX TB7 NU7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U7 to the dump
XS8  SUMX  T8  NU8 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U8 to the skim
XD8  DUMPX TB8 NU8 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U8 to the dump
XS9  SUMX  T9  NU9 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U9 to the skim
XD9  DUMPX TB9 NU9 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U9 to the dump
XS10  SUMX  T10  NU10 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U10 to the skim
XD10  DUMPX TB10 NU10 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U10 to the dump
XS11  SUMX  T11  NU11 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U11 to the skim
XD11  DUMPX TB11 NU11 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U11 to the dump
XS12  SUMX  T12  NU12 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U12 to the skim
XD12  DUMPX TB12 NU12 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U12 to the dump
XS13  SUMX  T13  NU13 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U13 to the skim
XD13  DUMPX TB13 NU13 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U13 to the dump
XS14  SUMX  T14  NU14 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U14 to the skim
XD14  DUMPX TB14 NU14 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ leg U14 to the dump
XSB0 SUMX  B0  NB0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ ladder bit 0 to the skim
XDB0 DUMPX BB0 NB0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ ladder bit 0 to the dump
XSB1 SUMX  B1  NB1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ ladder bit 1 to the skim
XDB1 DUMPX BB1 NB1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ ladder bit 1 to the dump
XSB2 SUMX  B2  NB2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ ladder bit 2 to the skim
XDB2 DUMPX BB2 NB2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ ladder bit 2 to the dump
XSB3 SUMX  B3  NB3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ ladder bit 3 to the skim
XDB3 DUMPX BB3 NB3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ ladder bit 3 to the dump
XSH  SUMX  HALF  NH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ half-LSB to the skim
XDH  DUMPX HALFB NH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ half-LSB to the dump

* centre slot r2 c13: one dummy piece beside two of the ladder root's pieces
XD_r2c13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42 $ the units' piece, all on VSS

* ring of dummies around the grid: one piece each, all terminals on VSS
XDR_rm1cm1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42 $ the units' piece: the edge needs only its neighbour
XDR_rm1c00 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c01 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c02 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c03 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c04 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c05 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c06 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c07 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c08 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c09 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c26 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_rm1c27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5cm1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c00 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c01 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c02 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c03 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c04 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c05 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c06 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c07 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c08 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c09 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c26 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r5c27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r0cm1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r1cm1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r2cm1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r3cm1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r4cm1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r0c27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r1c27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r2c27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r3c27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
XDR_r4c27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=19 as=0.41 ad=0.41 ps=3.42 pd=3.42
.ends mirror_array
