* tuning core, master oscillator and first slave integrator

.subckt core INP INN S1P S1N CMC1 OSC B0 B1 B2 B3 EN IBIAS VPC VNC VCM NREF VDD VSS

* master, node 1 from node 2
XM1 X2P X2N X1P X1N B0 B1 B2 B3 CMC2 IBIAS VPC VNC VCM VDD VSS integrator cload=120f ; 120 fF less floor a side cancels the limiter and comparator loads and the Gm compression at the master amplitude

* master, node 2 from node 1 with the crossing
XM2 X1N X1P X2P X2N B0 B1 B2 B3 CMC3 IBIAS VPC VNC VCM VDD VSS integrator cload=120f

* amplitude loop and kick on node 1, reading both nodes
XL X1P X1N X2P X2N OSC EN IBIAS NREF VDD VSS limiter

* squaring comparator on node 1
XC X1P X1N OSC NREF VDD VSS comparator

* dummy comparator input on node 2
XDP VDD X2P DS VSS sg13_lv_nmos w=4u l=0.5u ; copy of the comparator's input pair
XDN VDD X2N DS VSS sg13_lv_nmos w=4u l=0.5u
XDT DS NREF VSS VSS sg13_lv_nmos w=0.5u l=2u ; 2.5 uA keeps the pair near its operating region

* first slave integrator
XS INP INN S1P S1N B0 B1 B2 B3 CMC1 IBIAS VPC VNC VCM VDD VSS integrator

* wire loads
XWO OSC VSS cparasitic c=20f
XWB IBIAS VSS cparasitic c=30f

.ends core
