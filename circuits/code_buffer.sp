* bank code buffer

.subckt code_buffer B G VDD VSS
XM1 BB B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM2 BB B VDD VDD sg13_lv_pmos w=1u l=0.13u
XM3 G BB VSS VSS sg13_lv_nmos w=1u l=0.13u ; drives one bit's switches in all six banks, about 0.5 pF at bit 3
XM4 G BB VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends code_buffer
