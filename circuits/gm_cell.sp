* gm cell

.subckt gm_cell INP INN OUTP OUTN CMC IBIAS VPC VNC VDD VSS scale=1

* input pair
XM1 DN INP S1 VSS sg13_lv_nmos w={4.2u*scale} l=2u ; narrower than a flicker optimum, so Vgs less Vdsat leaves the cascode its Vds at hot
XM2 DP INN S2 VSS sg13_lv_nmos w={4.2u*scale} l=2u

* pair cascodes
XM13 OUTN VNC DN VSS sg13_lv_nmos w={64u*scale} l=1u ng=16 ; weak inversion for a low Vdsat, 1 um long for gain near the edge of saturation at hot, VNC comes from a replica at four times this density
XM14 OUTP VNC DP VSS sg13_lv_nmos w={64u*scale} l=1u ng=16

* split tails
XM3 S1 IBIAS VSS VSS sg13_lv_nmos w={16u*scale} l=2u ng=8 ; 2 uA fingers as in the IBIAS diode, low Vdsat
XM4 S2 IBIAS VSS VSS sg13_lv_nmos w={16u*scale} l=2u ng=8

* degeneration
XR1 S1 S2 VSS rsil w={1.01u*scale-0.01u} l=700u ; about 4.9 kohm, sets Gm to 2 pi 1 MHz times 8 pF at VMID, width keeps R/scale exact

* fixed part of the loads
XM5 YN VPB VDD VDD sg13_lv_pmos w={120u*scale} l=4u ng=15 ; 5/8 of the tail current (about 70 % with its DIBL), long for flicker noise
XM6 YP VPB VDD VDD sg13_lv_pmos w={120u*scale} l=4u ng=15

* controlled part of the loads
XM7 YN CMC VDD VDD sg13_lv_pmos w={48u*scale} l=4u ng=6 ; the rest of the tail current, small so the CMC line stays fast
XM8 YP CMC VDD VDD sg13_lv_pmos w={48u*scale} l=4u ng=6

* load cascodes
XM9 OUTN VPC YN VDD sg13_lv_pmos w={64u*scale} l=0.5u ng=8 ; wide for a low Vdsat, VPC comes from a replica at four times this density
XM10 OUTP VPC YP VDD sg13_lv_pmos w={64u*scale} l=0.5u ng=8

* local gate bias of the fixed loads
XM11 VPB IBIAS VSS VSS sg13_lv_nmos w={2u*scale} l=2u ; one tail finger
XM12 VPB VPB VDD VDD sg13_lv_pmos w={24u*scale} l=4u ng=3 ; one load finger

.ends gm_cell
