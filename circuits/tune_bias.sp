* tuning bias generator

.subckt tune_bias IREF VTUNE IBIAS VPC VNC NREF VCM VMID VDD VSS

* reference diode
XM1 IREF IREF VSS VSS sg13_lv_nmos w=2u l=2u ; NREF device, 10 uA from the IREF pin

* filter NREF from the reference diode
XR1 IREF NREF VSS rsil w=0.5u l=357u ; 5 kohm, with XC4 a 16 MHz filter against the gate kicks on NREF

* PMOS reference
XM2 PREF NREF VSS VSS sg13_lv_nmos w=1u l=2u ; 5 uA
XM3 PREF PREF VDD VDD sg13_lv_pmos w=2u l=2u

* common-mode reference
XM4 VCMT PREF VDD VDD sg13_lv_pmos w=2u l=2u ; leaves the linear region only above about 0.3 V of Vsd
XR2 VCMT VCM VSS rsil w=0.5u l=2660u ; 36 kohm, starves XM4 at ss_hot and so holds VCM down where rsil is high
XM5 VCM VCM SCM VSS sg13_lv_nmos w=1.8u l=2u ; density of the first 5.7 um pair, kept so VCM stays where the other blocks were set
XR3 SCM VSS VSS rsil w=0.5u l=3480u ; 48 kohm, 0.24 V for the tails
XC1 VCM VSS cap_cmim w=30u l=30u
XC3 VNC VSS cap_cmim w=30u l=30u

* mid-range reference
XR4 VDD VMID VSS rsil w=0.5u l=5830u ; 80 kohm
XR5 VMID VSS VSS rsil w=0.5u l=5830u
XC2 VMID VSS cap_cmim w=30u l=30u

* V to I tails
XM6 SV1 NREF VSS VSS sg13_lv_nmos w=1.3u l=2u ; 6.5 uA
XM7 SV2 NREF VSS VSS sg13_lv_nmos w=1.3u l=2u
XR6 SV1 SV2 VSS rsil w=0.5u l=2135u ; 29 kohm, sets the slope

* V to I pair
XM8 VDD VTUNE SV1 VSS sg13_lv_nmos w=40u l=2u ng=4 ; wide for a low Vgs, so XM6 keeps its Vds at the bottom of the range, and drain on VDD, so it keeps its Vds at the top of the VTUNE range
XM9 PN VMID SV2 VSS sg13_lv_nmos w=40u l=2u ng=4 ; matches XM8, gate on VMID, fixed Vds over the range

* fold the VMID side into the tuned line
XM16 PN PN VDD VDD sg13_lv_pmos w=14u l=2u ; matches XM11
XM17 PD PN VDD VDD sg13_lv_pmos w=14u l=2u

* fixed current less the VMID side gives the floor plus the slope
XM10 PD NREF VSS VSS sg13_lv_nmos w=2.7u l=2u ; 14 uA, the 5.7 uA of XM9 at VMID plus 8.5 uA of tuned current

* mirror to the tuned diode
XM11 PD PD VDD VDD sg13_lv_pmos w=14u l=2u ; low Vsg keeps XM8 saturated at high VTUNE
XM12 IBIAS PD VDD VDD sg13_lv_pmos w=14u l=2u
XM13 IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=4 ; about 8 uA at VMID, half a gm cell tail

* PMOS cascode gate from a load replica
XM14 VPC IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ; one tail finger, 2 uA
XM15 VPC VPC PX VDD sg13_lv_pmos w=2u l=0.5u ; four times the load cascode's density, adds part of the load's Vdsat
XR7 VDD PX VSS rsil w=0.5u l=3210u ; 45 kohm, the rest of the load's Vdsat, growing with rsil at hot

* NMOS cascode gate from a pair replica
XM18 SR IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=2 ; two tail fingers, the follower's and the stack's
XM19 VDD VCM SR VSS sg13_lv_nmos w=0.525u l=2u ; pair finger on VCM, so SR sits on the pair's sources
XM20 VNC PD VDD VDD sg13_lv_pmos w=3.1u l=2u ; 2 uA, a tail finger's current
XM21 VNC VNC DR VSS sg13_lv_nmos w=2u l=1u ; four times the pair cascode's density, adds part of the pair's Vdsat
XR8 DR SR VSS rsil w=0.5u l=715u ; 10 kohm, sets the pair Vds above its saturation voltage

* decouple the shared reference line
XC4 NREF VSS cap_cmim w=36u l=36u ; 2 pF, holds NREF against the kicks of the comparator, pump and limiter gates

.ends tune_bias
