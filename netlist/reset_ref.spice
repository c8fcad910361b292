* reset_ref: first-cut placeholder, replaced by the block's design
.subckt reset_ref VTGT VRST IBOTA VDD VSS
.ends reset_ref
