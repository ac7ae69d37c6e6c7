* integrator

.subckt integrator INP INN OUTP OUTN B0 B1 B2 B3 CMC IBIAS VPC VNC VCM VDD VSS cfloat=1.9p cfloor=1.5p cload=0

* transconductor and its common-mode loop
XG INP INN OUTP OUTN CMC IBIAS VPC VNC VDD VSS gm_cell scale=1
XF OUTP OUTN VCM CMC IBIAS VDD VSS gm_cmfb

* floating capacitor, split so that each node sees one top and one bottom plate
XC1 OUTP OUTN cap_cmim w={sqrt(cfloat/1.5e-15)*1u} l={sqrt(cfloat/1.5e-15)*1u}
XC2 OUTN OUTP cap_cmim w={sqrt(cfloat/1.5e-15)*1u} l={sqrt(cfloat/1.5e-15)*1u}

* grounded floor, reduced by an external load per side
XC3 OUTP VSS cap_cmim w={sqrt((cfloor-cload)/1.5e-15)*1u} l={sqrt((cfloor-cload)/1.5e-15)*1u} ; steadies the common-mode loop at code 0
XC4 OUTN VSS cap_cmim w={sqrt((cfloor-cload)/1.5e-15)*1u} l={sqrt((cfloor-cload)/1.5e-15)*1u}

* bank
XB OUTP OUTN B0 B1 B2 B3 VDD VSS cap_bank

* wire loads
XW1 OUTP VSS cparasitic c=1.22p ; the drawn slave integrator's wiring and matching comb as a load to VSS, from its extracted unity-gain frequency
XW2 OUTN VSS cparasitic c=1.22p
XW3 CMC VSS cparasitic c=10f

.ends integrator
