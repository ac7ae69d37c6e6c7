* VTUNE window comparator

.subckt vtune_window VTUNE OUTSIDE NREF VDD VSS

* unit sinks of about 0.4 uA from the NREF line
XN1 PB NREF VSS VSS sg13_lv_nmos w=0.5u l=16u ; PMOS bias
XN2 VH NREF VSS VSS sg13_lv_nmos w=0.5u l=16u ; high threshold, two units
XN3 VH NREF VSS VSS sg13_lv_nmos w=0.5u l=16u
XN4 TH NREF VSS VSS sg13_lv_nmos w=0.5u l=16u ; high comparator tail
XN5 WH NREF VSS VSS sg13_lv_nmos w=0.5u l=16u ; high comparator reference

* PMOS units from the same current
XP1 PB PB VDD VDD sg13_lv_pmos w=0.5u l=16u
XP2 VL PB VDD VDD sg13_lv_pmos w=0.5u l=16u ; low threshold, two units
XP3 VL PB VDD VDD sg13_lv_pmos w=0.5u l=16u
XP4 TL PB VDD VDD sg13_lv_pmos w=0.5u l=16u ; low comparator tail
XP5 WL PB VDD VDD sg13_lv_pmos w=0.5u l=16u ; low comparator reference

* thresholds 0.25 V above VSS and below VDD, at two units
XR1 VDD VH VSS rppd w=0.5u l=606u
XR2 VL VSS VSS rppd w=0.5u l=606u

* high comparator, VTUNE against VH on an NMOS pair
* The load is on the VH side, since a load on the VTUNE side has no headroom with VTUNE near VDD.
* WH is therefore high while VTUNE is below VH.
XN6 VDD VTUNE TH VSS sg13_lv_nmos w=1u l=2u
XN7 DH VH TH VSS sg13_lv_nmos w=1u l=2u
XP6 DH DH VDD VDD sg13_lv_pmos w=4u l=1u ; wide for a low Vsg, so XN7 stays out of the linear region
XP7 WH DH VDD VDD sg13_lv_pmos w=4u l=1u ; twice the reference unit at full tail
XP8 WH DH VDD VDD sg13_lv_pmos w=4u l=1u

* low comparator, VTUNE against VL on a PMOS pair
XP9 DL VTUNE TL VDD sg13_lv_pmos w=4u l=1u
XP10 VSS VL TL VDD sg13_lv_pmos w=4u l=1u
XN8 DL DL VSS VSS sg13_lv_nmos w=0.5u l=16u
XN9 WL DL VSS VSS sg13_lv_nmos w=0.5u l=16u ; twice the reference unit at full tail
XN10 WL DL VSS VSS sg13_lv_nmos w=0.5u l=16u

* OUTSIDE is high unless both WH and WL are high
XN11 OUTSIDE WH MID VSS sg13_lv_nmos w=0.5u l=2u
XN12 MID WL VSS VSS sg13_lv_nmos w=0.5u l=2u
XP11 OUTSIDE WH VDD VDD sg13_lv_pmos w=0.5u l=2u
XP12 OUTSIDE WL VDD VDD sg13_lv_pmos w=0.5u l=2u

.ends vtune_window
