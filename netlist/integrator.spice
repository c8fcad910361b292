* integrator: first-cut placeholder, replaced by the block's design
.subckt integrator INT VOS VTGT VOR VRST RSTB IBSF VDD VSS
.ends integrator
