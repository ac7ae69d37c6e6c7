* Phase-frequency detector and charge pump

.subckt pfd_inverter A Y VDD VSS wn=0.5u wp=1u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w={wn} l={l}
xp Y A VDD VDD sg13_lv_pmos w={wp} l={l}
.ends pfd_inverter

.subckt pfd_nand2 A B Y VDD VSS
xna Y A mid VSS sg13_lv_nmos w=1u l=0.13u $ stacked, twice the inverter
xnb mid B VSS VSS sg13_lv_nmos w=1u l=0.13u
xpa Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends pfd_nand2

.subckt pfd_nor2 A B Y VDD VSS
xna Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpa mid A VDD VDD sg13_lv_pmos w=2u l=0.13u $ stacked, twice the inverter
xpb Y B mid VDD sg13_lv_pmos w=2u l=0.13u
.ends pfd_nor2

.subckt pfd_tgate A B ON OFF VDD VSS wn=0.5u wp=1u
xn A ON B VSS sg13_lv_nmos w={wn} l=0.13u
xp A OFF B VDD sg13_lv_pmos w={wp} l=0.13u
.ends pfd_tgate

* Static flip-flop on the rising edge, R high and RB low force Q low
.subckt pfd_dff D CK CKB R RB Q QB VDD VSS

* Master, transparent while CK is low
xmaster_in D master CKB CK VDD VSS pfd_tgate
xmaster_gate master RB master_b VDD VSS pfd_nand2
xmaster_inv master_b master_fb VDD VSS pfd_inverter
xmaster_hold master_fb master CK CKB VDD VSS pfd_tgate

* Slave, transparent while CK is high
xslave_in master_b slave CK CKB VDD VSS pfd_tgate
xslave_gate slave R Q VDD VSS pfd_nor2
xslave_inv Q QB VDD VSS pfd_inverter
xslave_hold QB slave CKB CK VDD VSS pfd_tgate

.ends pfd_dff

.subckt pfd_cp REF OSC EN DONE HOLD VMID VTUNE C1 NREF VDD VSS

* Buffer the inputs
xreference_inv REF reference_in_b VDD VSS pfd_inverter
xreference_in reference_in_b reference_in VDD VSS pfd_inverter
xenable_inv EN enable_b VDD VSS pfd_inverter
xenable_buf enable_b enable VDD VSS pfd_inverter
xdone_inv DONE done_b VDD VSS pfd_inverter
xdone_buf done_b done_in VDD VSS pfd_inverter
xosc_inv OSC osc_in_b VDD VSS pfd_inverter
xosc_buf osc_in_b osc_in VDD VSS pfd_inverter
xcosc osc_gated VSS cparasitic c=10f

* Run the pump only while EN and DONE are high and HOLD is low
xready done_in enable ready_b VDD VSS pfd_nand2
xactive ready_b HOLD active VDD VSS pfd_nor2

* Gate both detector clocks with the pump's enable, so that the held flip-flops do not
* toggle while the detector is reset. ngspice stopped with a time step too small on the
* master's edges in the held flip-flop.
xreference_gate reference_in active reference_b VDD VSS pfd_nand2
xreference_buf reference_b reference VDD VSS pfd_inverter
xosc_gate osc_in active osc_b VDD VSS pfd_nand2
xosc_inv2 osc_b osc_gated VDD VSS pfd_inverter
xcreference reference VSS cparasitic c=10f

* Detect phase and frequency
xup VDD reference reference_b reset reset_b up up_b VDD VSS pfd_dff
xdown VDD osc_gated osc_b reset reset_b down down_b VDD VSS pfd_dff

* Reset both after the overlap, and hold reset while the pump is off
xboth up down both_b VDD VSS pfd_nand2
xdelay1 both_b delay1 VDD VSS pfd_inverter wn=0.3u wp=0.6u l=0.8u $ long gates set the 1 to 2 ns overlap
xdelay2 delay1 delay2 VDD VSS pfd_inverter wn=0.3u wp=0.6u l=0.8u
xdelay3 delay2 delay3 VDD VSS pfd_inverter wn=0.3u wp=0.6u l=0.8u
xdelay4 delay3 both_late_b VDD VSS pfd_inverter wn=0.3u wp=0.6u l=0.8u
xreset both_late_b active reset VDD VSS pfd_nand2
xreset_inv reset reset_b VDD VSS pfd_inverter

* Bias the pump from the shared line
xsink_bias pump_bias NREF VSS VSS sg13_lv_nmos w=0.5u l=2u $ quarter of the NREF unit, 2.5 uA
xsource_diode pump_bias pump_bias VDD VDD sg13_lv_pmos w=2u l=2u
xcbias pump_bias VSS cparasitic c=20f

* Steer the source current
xsource source pump_bias VDD VDD sg13_lv_pmos w=2u l=2u $ copies the diode, 2.5 uA
xup_on source up_b VTUNE VDD sg13_lv_pmos w=0.5u l=0.13u
xup_off source up dump VDD sg13_lv_pmos w=0.5u l=0.13u

* Steer the sink current
xsink sink NREF VSS VSS sg13_lv_nmos w=0.5u l=2u $ quarter of the NREF unit, 2.5 uA
xdown_on VTUNE down sink VSS sg13_lv_nmos w=0.5u l=0.13u
xdown_off dump down_b sink VSS sg13_lv_nmos w=0.5u l=0.13u

* Hold the dump node at VTUNE
xfollow_tail follow_tail NREF VSS VSS sg13_lv_nmos w=1u l=2u $ 5 uA, twice the pump current
xfollow_in follow_load VTUNE follow_tail VSS sg13_lv_nmos w=2u l=1u
xfollow_out dump dump follow_tail VSS sg13_lv_nmos w=2u l=1u
xfollow_diode follow_load follow_load VDD VDD sg13_lv_pmos w=2u l=1u
xfollow_mirror dump follow_load VDD VDD sg13_lv_pmos w=2u l=1u
xcdump dump VSS cparasitic c=20f

* Preset VTUNE and C1 to VMID while DONE is low
xpreset_tune VTUNE VMID done_b done_in VDD VSS pfd_tgate wn=1u wp=2u
xpreset_c1 C1 VMID done_b done_in VDD VSS pfd_tgate wn=4u wp=8u $ settles 60 pF in well under 1 us

.ends pfd_cp
