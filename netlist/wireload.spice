* Estimated wire loads of the channel's nets, about 1 fF per 10 um of route
* (metal 2 or 3 over field at minimum width, with its fringe), from the
* floorplan of the column: the array and its sink about 300 um tall, the
* front end (input, integrator, followers, comparator) beside it, the
* reference and bias below. A block that is drawn and extracted drops its
* part here, since its extraction then carries its own wiring: the skimming
* sink and the mirror array (drawn by layout/draw.py) have none left here.

* Nets of the front end and the reset reference.
.subckt wl_front DET INT VOS VOR VTGT VRST RSTB STB CMP VSS
C_det  DET  VSS 20f   $ detector pad to the input device, 200 um
C_int  INT  VSS 30f   $ integrating node: input, skim output, reset switch, follower gate
C_vos  VOS  VSS 10f   $ signal follower to the comparator, 100 um
C_vor  VOR  VSS 10f   $ replica follower to the comparator, 100 um
C_vtgt VTGT VSS 40f   $ target line: DI gate, replica follower, OTA input
C_vrst VRST VSS 30f   $ reset level from the OTA to the reset switch
C_rstb RSTB VSS 10f   $ reset control from its kit buffer
C_stb  STB  VSS 10f   $ strobe from its kit buffer
C_cmp  CMP  VSS 10f   $ comparator output to the logic's input buffer
.ends wl_front
