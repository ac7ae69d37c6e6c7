* common-mode feedback amplifier

.subckt gm_cmfb OUTP OUTN VCM CMC IBIAS VDD VSS

* sense pairs
XM1 VDD OUTP SA VSS sg13_lv_nmos w=1u l=4u ; long, to keep the crossover low on a node with three cells
XM2 CMC VCM SA VSS sg13_lv_nmos w=1u l=4u
XM3 VDD OUTN SB VSS sg13_lv_nmos w=1u l=4u
XM4 CMC VCM SB VSS sg13_lv_nmos w=1u l=4u

* tails
XM5 SA IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=2 ; 4 uA at nominal bias
XM6 SB IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=2

* control line diode
XM7 CMC CMC VDD VDD sg13_lv_pmos w=45u l=4u ng=6 ; trimmed so the damped loop's node lands on VCM at tt, three times the old width with the loads

.ends gm_cmfb
