noise known answer: a 10 Mohm resistor into INT held at 1.0 V, read as the bench noise reads it
* tests/test_noise.py runs this deck (ngspice, well under a second) and reads
* resistor.raw with model/noise.py's reader: the current out of INT through
* the holding source Vint drives a 1 ohm current-controlled source Hout, and
* .noise takes V(hout) with one summary per point (every generator's part),
* as benches/noise.sp does. The answer is 4kT/R at 27 C: 1.6565e-27 A^2/Hz.
Vsrc vs 0 2.0
R1 vs INT 10meg
Vint INT int_h dc 1.0 ac 0
Vgnd int_h 0 0
Hout hout 0 Vint 1
Rhout hout 0 1meg
Iin 0 INT dc 0 ac 1
.control
set num_threads=1
set filetype=ascii
noise v(hout) Iin dec 10 0.01 1meg 1
setplot previous
write resistor.raw
.endc
.end
