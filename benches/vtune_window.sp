VTUNE window comparator swept over VTUNE

.include ../circuits/vtune_window.sp

* Supply, and the reference from a separate source so that the comparator's own current is measured
vsupply vdd 0 {vdd}
vbias bias_supply 0 {vdd}
ireference bias_supply nref 10u
xreference nref nref 0 0 sg13_lv_nmos w=2u l=2u
xcnref nref 0 cparasitic c=200f

* VTUNE from the loop filter's node
vtune tune 0 {0.5*vdd}
xctune tune 0 cparasitic c=50f

* Comparator, loaded by the logic's input bridge
xdut tune outside nref vdd 0 vtune_window
xcoutside outside 0 cparasitic c=10f

.csparam supply={vdd}

.control
* Prove the operating point with VTUNE in the middle of the window
op
let outside_mid_v = v(outside)
let current_mid_ua = -i(vsupply) * 1e6
print outside_mid_v current_mid_ua

* Sweep VTUNE over the supply
dc vtune 0 $&supply 1m
let half = supply / 2
meas dc low_threshold_v when v(outside)=$&half fall=1
meas dc high_threshold_v when v(outside)=$&half rise=1
let high_margin_v = supply - high_threshold_v
let current = -i(vsupply) * 1e6
meas dc current_peak_ua max current
print low_threshold_v high_threshold_v high_margin_v current_peak_ua
.endc

.end
