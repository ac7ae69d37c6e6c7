* capacitor bank

.subckt cap_bank_unit P N XP XN
XCP P XP cap_cmim w=26.17u l=26.17u ; 1.0 pF a side, 0.504 pF floating equivalent, top plate on the node
XCN N XN cap_cmim w=26.17u l=26.17u
.ends cap_bank_unit

.subckt cap_bank_switch XP XN G VSS units=1
XSP XP G VSS VSS sg13_lv_nmos w=3u l=0.13u m={units} ; 3 um a unit, Ron about 150 ohm, Ron C near 0.15 ns
XSN XN G VSS VSS sg13_lv_nmos w=3u l=0.13u m={units}
XWP XP VSS cparasitic c={20f*units} ; bottom plates and wire estimate
XWN XN VSS cparasitic c={20f*units}
.ends cap_bank_switch

.subckt cap_bank P N B0 B1 B2 B3 VDD VSS

* B0 to B3 are the switch gates, driven by one code_buffer a bit at the top level

* bit 0
XS0 XP0 XN0 B0 VSS cap_bank_switch units=1
XU0 P N XP0 XN0 cap_bank_unit

* bit 1
XS1 XP1 XN1 B1 VSS cap_bank_switch units=2 ; one switch per bit, its kit device multiplied with the units
XU1A P N XP1 XN1 cap_bank_unit
XU1B P N XP1 XN1 cap_bank_unit

* bit 2
XS2 XP2 XN2 B2 VSS cap_bank_switch units=4
XU2A P N XP2 XN2 cap_bank_unit
XU2B P N XP2 XN2 cap_bank_unit
XU2C P N XP2 XN2 cap_bank_unit
XU2D P N XP2 XN2 cap_bank_unit

* bit 3
XS3 XP3 XN3 B3 VSS cap_bank_switch units=8
XU3A P N XP3 XN3 cap_bank_unit
XU3B P N XP3 XN3 cap_bank_unit
XU3C P N XP3 XN3 cap_bank_unit
XU3D P N XP3 XN3 cap_bank_unit
XU3E P N XP3 XN3 cap_bank_unit
XU3F P N XP3 XN3 cap_bank_unit
XU3G P N XP3 XN3 cap_bank_unit
XU3H P N XP3 XN3 cap_bank_unit

.ends cap_bank
