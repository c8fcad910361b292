* bias: first-cut placeholder, replaced by the block's design
.subckt bias IAUX IBSF IBOTA VDD VSS
.ends bias
