* di_input: first-cut placeholder, replaced by the block's design
.subckt di_input DET INT VTGT
.ends di_input
