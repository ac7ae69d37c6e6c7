* Core match fixture, shared by the transient and small-signal decks

* Supply and reference current at their final values
VDD vdd 0 {vdd}
IREF vdd iref 10u

* VTUNE held stiffly
VTUNE vtune_src 0 {vtune_hold}
RTUNE vtune_src vtune 10k
XBIAS iref vtune ibias vpc vnc nref vcm vmid vdd 0 tune_bias
XW1 ibias 0 cparasitic c=50f
XW2 vpc 0 cparasitic c=50f
XW3 nref 0 cparasitic c=50f

* bank code 6, the typical searched code
RB0 0 b0 1k
RB1 vdd b1 1k
RB2 vdd b2 1k
RB3 0 b3 1k

* slave input through 1 kohm a side
VINP sp vcm dc 0 ac 0.5
VINN sn vcm dc 0 ac -0.5
RSP sp inp 1k
RSN sn inn 1k

* drawn core, its slave integrator loaded by a next integrator
XCORE inp inn s1p s1n cmc1 osc b0 b1 b2 b3 en ibias vpc vnc vcm nref vdd 0 core
XNEXT s1p s1n l1p l1n b0 b1 b2 b3 lcmc ibias vpc vnc vcm vdd 0 integrator

* comparator output load, the detector and search inputs
XLOADN oscb osc 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLOADP oscb osc vdd vdd sg13_lv_pmos w=1u l=0.13u
