* common-mode feedback amplifier

.subckt gm_cmfb OUTP OUTN VCM CMC IBIAS VDD VSS

* sense pairs
XM1 VDD OUTP SA VSS sg13_lv_nmos w=2u l=4u ; long, to keep the crossover low on a node with three cells
XM2 CMC VCM SA VSS sg13_lv_nmos w=2u l=4u
XM3 VDD OUTN SB VSS sg13_lv_nmos w=2u l=4u
XM4 CMC VCM SB VSS sg13_lv_nmos w=2u l=4u

* tails
XM5 SA IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=4 ; 8 uA at nominal bias, which puts the control line's pole above the crossover at code 0
XM6 SB IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=4

* control line diode
XM7 CMC CMC VDD VDD sg13_lv_pmos w=90u l=4u ng=12 ; sized with the tails, so the damped loop's node lands on VCM at tt as before

.ends gm_cmfb
