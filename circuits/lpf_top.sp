* Tuned lowpass top level

.subckt lpf_top VDD VSS INP INN OUTP OUTN VCM IREF REF EN HOLD VTUNE OSC CODE0 CODE1 CODE2 CODE3 DONE OUTSIDE

* bias and references
XBIAS IREF VTUNE IBIAS VPC VNC NREF VCM VMID VDD VSS tune_bias

* one code buffer a bit for all six banks
XD0 CODE0 B0 VDD VSS code_buffer
XD1 CODE1 B1 VDD VSS code_buffer
XD2 CODE2 B2 VDD VSS code_buffer
XD3 CODE3 B3 VDD VSS code_buffer

* master and first slave integrator
XCORE INP INN S1P S1N CMC1 OSC B0 B1 B2 B3 EN IBIAS VPC VNC VCM NREF VDD VSS core

* rest of the slave
XSLAVE S1P S1N CMC1 OUTP OUTN B0 B1 B2 B3 IBIAS VPC VNC VCM VDD VSS slave

* tuning loop
XPUMP REF OSC EN DONE HOLD VMID VTUNE C1 NREF VDD VSS pfd_cp
XFILTER VTUNE C1 VSS loop_filter

* search again when VTUNE stays outside its range
XWINDOW VTUNE OUTSIDE NREF VDD VSS vtune_window

* bias line wire loads
XW1 IBIAS VSS cparasitic c=200f ; runs to all eleven gm cells
XW2 VPC VSS cparasitic c=200f
XW3 VNC VSS cparasitic c=200f
XW4 VCM VSS cparasitic c=200f
XW5 NREF VSS cparasitic c=50f
XW6 VTUNE VSS cparasitic c=50f

* code line wire loads
XW7 B0 VSS cparasitic c=60f ; reaches six banks
XW8 B1 VSS cparasitic c=60f
XW9 B2 VSS cparasitic c=60f
XW10 B3 VSS cparasitic c=60f

.ends lpf_top
