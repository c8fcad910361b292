* strongarm: first-cut placeholder, replaced by the block's design
.subckt strongarm VOS VOR STB CMP VDD VSS
.ends strongarm
