* code_drive: the array's controls for a code, in the block benches of the
* sink and array (sink_flat, codesweep). Bench only: it stands for the kit
* inverters that drive these pins in the channel (netlist/ctrl.spice).
* v(CODE) = 0..255 selects the code, v(HSEL) > 0.5 turns the half-LSB on.
* Array controls from the code: T_i = 1 for i < u (u = code div 16), B_k = bit k
* of code mod 16, HALF from v(HSEL). Each 0 / VDD level reaches its pin through
* 1 kohm, standing for the kit inverter that drives it in the channel.
.subckt code_drive CODE HSEL VDD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 B0 B1 B2 B3 BB0 BB1 BB2 BB3 HALF HALFB
BT0  t0s  0 V = floor(v(CODE)/16+1e-6) > 0 ? v(VDD) : 0
BTB0 tb0s 0 V = floor(v(CODE)/16+1e-6) > 0 ? 0 : v(VDD)
BT1  t1s  0 V = floor(v(CODE)/16+1e-6) > 1 ? v(VDD) : 0
BTB1 tb1s 0 V = floor(v(CODE)/16+1e-6) > 1 ? 0 : v(VDD)
BT2  t2s  0 V = floor(v(CODE)/16+1e-6) > 2 ? v(VDD) : 0
BTB2 tb2s 0 V = floor(v(CODE)/16+1e-6) > 2 ? 0 : v(VDD)
BT3  t3s  0 V = floor(v(CODE)/16+1e-6) > 3 ? v(VDD) : 0
BTB3 tb3s 0 V = floor(v(CODE)/16+1e-6) > 3 ? 0 : v(VDD)
BT4  t4s  0 V = floor(v(CODE)/16+1e-6) > 4 ? v(VDD) : 0
BTB4 tb4s 0 V = floor(v(CODE)/16+1e-6) > 4 ? 0 : v(VDD)
BT5  t5s  0 V = floor(v(CODE)/16+1e-6) > 5 ? v(VDD) : 0
BTB5 tb5s 0 V = floor(v(CODE)/16+1e-6) > 5 ? 0 : v(VDD)
BT6  t6s  0 V = floor(v(CODE)/16+1e-6) > 6 ? v(VDD) : 0
BTB6 tb6s 0 V = floor(v(CODE)/16+1e-6) > 6 ? 0 : v(VDD)
BT7  t7s  0 V = floor(v(CODE)/16+1e-6) > 7 ? v(VDD) : 0
BTB7 tb7s 0 V = floor(v(CODE)/16+1e-6) > 7 ? 0 : v(VDD)
BT8  t8s  0 V = floor(v(CODE)/16+1e-6) > 8 ? v(VDD) : 0
BTB8 tb8s 0 V = floor(v(CODE)/16+1e-6) > 8 ? 0 : v(VDD)
BT9  t9s  0 V = floor(v(CODE)/16+1e-6) > 9 ? v(VDD) : 0
BTB9 tb9s 0 V = floor(v(CODE)/16+1e-6) > 9 ? 0 : v(VDD)
BT10  t10s  0 V = floor(v(CODE)/16+1e-6) > 10 ? v(VDD) : 0
BTB10 tb10s 0 V = floor(v(CODE)/16+1e-6) > 10 ? 0 : v(VDD)
BT11  t11s  0 V = floor(v(CODE)/16+1e-6) > 11 ? v(VDD) : 0
BTB11 tb11s 0 V = floor(v(CODE)/16+1e-6) > 11 ? 0 : v(VDD)
BT12  t12s  0 V = floor(v(CODE)/16+1e-6) > 12 ? v(VDD) : 0
BTB12 tb12s 0 V = floor(v(CODE)/16+1e-6) > 12 ? 0 : v(VDD)
BT13  t13s  0 V = floor(v(CODE)/16+1e-6) > 13 ? v(VDD) : 0
BTB13 tb13s 0 V = floor(v(CODE)/16+1e-6) > 13 ? 0 : v(VDD)
BT14  t14s  0 V = floor(v(CODE)/16+1e-6) > 14 ? v(VDD) : 0
BTB14 tb14s 0 V = floor(v(CODE)/16+1e-6) > 14 ? 0 : v(VDD)
BB0  b0s  0 V = floor(v(CODE)/1+1e-6) - 2*floor(v(CODE)/2+1e-6) > 0.5 ? v(VDD) : 0
BBB0 bb0s 0 V = floor(v(CODE)/1+1e-6) - 2*floor(v(CODE)/2+1e-6) > 0.5 ? 0 : v(VDD)
BB1  b1s  0 V = floor(v(CODE)/2+1e-6) - 2*floor(v(CODE)/4+1e-6) > 0.5 ? v(VDD) : 0
BBB1 bb1s 0 V = floor(v(CODE)/2+1e-6) - 2*floor(v(CODE)/4+1e-6) > 0.5 ? 0 : v(VDD)
BB2  b2s  0 V = floor(v(CODE)/4+1e-6) - 2*floor(v(CODE)/8+1e-6) > 0.5 ? v(VDD) : 0
BBB2 bb2s 0 V = floor(v(CODE)/4+1e-6) - 2*floor(v(CODE)/8+1e-6) > 0.5 ? 0 : v(VDD)
BB3  b3s  0 V = floor(v(CODE)/8+1e-6) - 2*floor(v(CODE)/16+1e-6) > 0.5 ? v(VDD) : 0
BBB3 bb3s 0 V = floor(v(CODE)/8+1e-6) - 2*floor(v(CODE)/16+1e-6) > 0.5 ? 0 : v(VDD)
BH  hs  0 V = v(HSEL) > 0.5 ? v(VDD) : 0
BHB hbs 0 V = v(HSEL) > 0.5 ? 0 : v(VDD)
RT0 t0s T0 1k
RTB0 tb0s TB0 1k
RT1 t1s T1 1k
RTB1 tb1s TB1 1k
RT2 t2s T2 1k
RTB2 tb2s TB2 1k
RT3 t3s T3 1k
RTB3 tb3s TB3 1k
RT4 t4s T4 1k
RTB4 tb4s TB4 1k
RT5 t5s T5 1k
RTB5 tb5s TB5 1k
RT6 t6s T6 1k
RTB6 tb6s TB6 1k
RT7 t7s T7 1k
RTB7 tb7s TB7 1k
RT8 t8s T8 1k
RTB8 tb8s TB8 1k
RT9 t9s T9 1k
RTB9 tb9s TB9 1k
RT10 t10s T10 1k
RTB10 tb10s TB10 1k
RT11 t11s T11 1k
RTB11 tb11s TB11 1k
RT12 t12s T12 1k
RTB12 tb12s TB12 1k
RT13 t13s T13 1k
RTB13 tb13s TB13 1k
RT14 t14s T14 1k
RTB14 tb14s TB14 1k
RB0 b0s B0 1k
RBB0 bb0s BB0 1k
RB1 b1s B1 1k
RBB1 bb1s BB1 1k
RB2 b2s B2 1k
RBB2 bb2s BB2 1k
RB3 b3s B3 1k
RBB3 bb3s BB3 1k
RH hs HALF 1k
RHB hbs HALFB 1k
.ends code_drive
