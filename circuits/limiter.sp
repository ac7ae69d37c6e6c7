* master amplitude loop and start-up kick

.subckt limiter P N QP QN OSC EN IBIAS NREF VDD VSS

* damping pair
XMD1 P P SD1 VSS sg13_lv_nmos w=2u l=2u ; weak inversion, degenerated so it stays linear at the oscillation amplitude
XMD2 N N SD2 VSS sg13_lv_nmos w=2u l=2u
XRD SD1 SD2 VSS rsil w=0.5u l=4000u ; 56 kohm, sets the damping near 7 uS, so the controlled pair works against a known load
XTD1 SD1 IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=2 ; 1 uA
XTD2 SD2 IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=2

* return the damping current so the node's common mode stays on VCM
XMR PR IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ; 0.5 uA, the reference of every PMOS source below
XPR PR PR VDD VDD sg13_lv_pmos w=2u l=4u ng=2 ; 0.25 uA a 1 um finger
XPP P PR VDD VDD sg13_lv_pmos w=4u l=4u ng=4 ; 1 uA, the damping tail of its side
XPN N PR VDD VDD sg13_lv_pmos w=4u l=4u ng=4

* controlled negative conductance
XMN1 P N SN VSS sg13_lv_nmos w=4u l=1u ; weak inversion, small-signal gain several times the node loss at full control
XMN2 N P SN VSS sg13_lv_nmos w=4u l=1u
XTN SN CTLN VSS VSS sg13_lv_nmos w=2u l=2u ; copies the control current
XMCD CTLN CTLN VSS VSS sg13_lv_nmos w=2u l=2u
XMC CTLN HOLD SC VDD sg13_lv_pmos w=8u l=2u ng=4 ; weak inversion, preset to 1.2 uA

* return the controlled current, half a side, from the same gate
XMRP P HOLD SCP VDD sg13_lv_pmos w=4u l=2u ng=2 ; half of XMC, so the pair's current never moves the common mode
XMRN N HOLD SCN VDD sg13_lv_pmos w=4u l=2u ng=2

* limit the control current to about 6 uA, for the operating point and the start
XMCL SC PR VDD VDD sg13_lv_pmos w=6u l=1u ng=6 ; short, so it drops only a few mV at the operating point and does not slow the start
XMCLP SCP PR VDD VDD sg13_lv_pmos w=3u l=1u ng=3 ; half of XMCL, so the returns see the same drop
XMCLN SCN PR VDD VDD sg13_lv_pmos w=3u l=1u ng=3

* threshold detector on node 1, degenerated so the threshold follows an IBIAS current on rsil
XD1A D1A P SE1 VSS sg13_lv_nmos w=4u l=1u ; its 2/gm, about 190 kohm at tt, adds to the resistor
XD1B D1B N SF1 VSS sg13_lv_nmos w=4u l=1u
XRE1 SE1 SF1 VSS rsil w=0.5u l=4000u ; 56 kohm, threshold about 55 mV with 0.225 uA of excess
XTE1 SE1 IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=2 ; 1 uA
XTF1 SF1 IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=2
XLE1 D1A PR VDD VDD sg13_lv_pmos w=4.9u l=4u ng=5 ; 1.225 uA, sets the threshold so the amplitude sits mid-window over the corners
XLF1 D1B PR VDD VDD sg13_lv_pmos w=4.9u l=4u ng=5

* threshold detector on node 2, in quadrature with node 1
XD2A D2A QP SE2 VSS sg13_lv_nmos w=4u l=1u
XD2B D2B QN SF2 VSS sg13_lv_nmos w=4u l=1u
XRE2 SE2 SF2 VSS rsil w=0.5u l=4000u
XTE2 SE2 IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=2
XTF2 SF2 IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=2
XLE2 D2A PR VDD VDD sg13_lv_pmos w=4.9u l=4u ng=5
XLF2 D2B PR VDD VDD sg13_lv_pmos w=4.9u l=4u ng=5

* pump the hold up while any side is past the threshold
XPU PUMP PR VDD VDD sg13_lv_pmos w=2u l=4u ng=2 ; 0.5 uA
XS1A HOLD D1A PUMP VDD sg13_lv_pmos w=1u l=0.5u
XS1B HOLD D1B PUMP VDD sg13_lv_pmos w=1u l=0.5u
XS2A HOLD D2A PUMP VDD sg13_lv_pmos w=1u l=0.5u
XS2B HOLD D2B PUMP VDD sg13_lv_pmos w=1u l=0.5u

* leak the hold down, which raises the negative conductance until the threshold is reached
XLK HOLD IBIAS VSS VSS sg13_lv_nmos w=0.3u l=6u ; about 0.1 uA, a fifth of the pump, so the sides pass the threshold near their peaks only

* proportional and integral hold, referred to VDD so that the pair starts off at power-up
XRZ HOLD HOLDC VSS rsil w=0.5u l=14200u ; 200 kohm, the proportional step, damps the envelope loop
XCH VDD HOLDC cap_cmim w=58u l=58u ; 5 pF, integral
XCF VDD HOLD cap_cmim w=26u l=26u ; 1 pF, filters the pump pulses

* preset the hold near its operating point until the kick is armed
XMP PRESET PRESET VDD VDD sg13_lv_pmos w=16u l=2u ng=8 ; twice XMC, so 5 uA gives the gate of 2.5 uA in XMC
XSP HOLDC ARMED PRESET VDD sg13_lv_pmos w=2u l=0.13u ; on the integral node, since a preset of HOLD alone let it follow HOLDC up by 50 mV at release
XSPI PRESET ARMEDB SPI VSS sg13_lv_nmos w=1u l=0.13u ; the preset current flows only while presetting
XMPI SPI NREF VSS VSS sg13_lv_nmos w=1u l=2u ; 5 uA, sets the hold within about 1 us

* power-on window, bootstrapped high by its capacitor
XCPOR POR VDD cap_cmim w=22u l=22u ; 0.73 pF, window about 3 us
XMPOR POR NREF VSS VSS sg13_lv_nmos w=0.3u l=20u
XPORBP PORB POR VDD VDD sg13_lv_pmos w=1u l=0.13u
XPORBN PORB POR VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* trigger while powering up or while EN is high
XENBP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XENBN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XTRP1 TRIG ENB VDD VDD sg13_lv_pmos w=1u l=0.13u
XTRP2 TRIG PORB VDD VDD sg13_lv_pmos w=1u l=0.13u
XTRN1 TRIG ENB TRN VSS sg13_lv_nmos w=1u l=0.13u
XTRN2 TRN PORB VSS VSS sg13_lv_nmos w=1u l=0.13u

* delay until the bias has settled
XCD1 DLY1 VDD cap_cmim w=22u l=22u ; 0.73 pF, bootstrapped high at power-up
XDL1P DLY1 TRIG VDD VDD sg13_lv_pmos w=1u l=0.13u
XDL1N DLY1 TRIG SDLY1 VSS sg13_lv_nmos w=0.5u l=0.13u
XDL1S SDLY1 NREF VSS VSS sg13_lv_nmos w=0.3u l=10u ; starved, about 0.3 uA
XARMP ARMED DLY1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XARMN ARMED DLY1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* stop the preset current one gate after the preset switch opens
XARMBP ARMEDB ARMED VDD VDD sg13_lv_pmos w=1u l=0.13u ; from the slow ramp on DLY1 the hold followed the falling preset current up by 50 mV
XARMBN ARMEDB ARMED VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* pulse width
XCD2 DLY2 VDD cap_cmim w=20u l=20u ; 0.6 pF
XDL2P DLY2 ARMED VDD VDD sg13_lv_pmos w=1u l=0.13u
XDL2N DLY2 ARMED SDLY2 VSS sg13_lv_nmos w=0.5u l=0.13u
XDL2S SDLY2 NREF VSS VSS sg13_lv_nmos w=0.5u l=2u ; about 2.5 uA

* pulse while armed and not yet timed out
XKBP1 KICKB ARMED VDD VDD sg13_lv_pmos w=1u l=0.13u
XKBP2 KICKB DLY2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XKBN1 KICKB ARMED KBN VSS sg13_lv_nmos w=1u l=0.13u
XKBN2 KBN DLY2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XKP KICK KICKB VDD VDD sg13_lv_pmos w=1u l=0.13u
XKN KICK KICKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* steer the kick by the comparator
XOBP OSCB OSC VDD VDD sg13_lv_pmos w=1u l=0.13u
XOBN OSCB OSC VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XODP OSCD OSCB VDD VDD sg13_lv_pmos w=1u l=0.13u
XODN OSCD OSCB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* kick current from the side that grows the present swing
XMSP P OSCB SSTEER VSS sg13_lv_nmos w=0.5u l=0.13u ; the kick always adds energy, so a running master is never stopped
XMSN N OSCD SSTEER VSS sg13_lv_nmos w=0.5u l=0.13u
XMKS SSTEER KICK SKICK VSS sg13_lv_nmos w=0.5u l=0.13u
XMKI SKICK NREF VSS VSS sg13_lv_nmos w=1.4u l=2u ng=2 ; about 7 uA for the pulse width

* wire loads
XWK KICK VSS cparasitic c=5f
XWT TRIG VSS cparasitic c=5f

.ends limiter
