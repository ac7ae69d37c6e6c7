Slave integrator unity-gain frequency on the drawn core, VTUNE held
.include $ROOT/circuits/gm_cell.sp
.include $ROOT/circuits/gm_cmfb.sp
.include $ROOT/circuits/cap_bank.sp
.include $ROOT/circuits/tune_bias.sp
.include $ROOT/circuits/integrator.sp

.param vtune_hold=0.6

* Enable held low, so that the master rests in its preset and the operating point has one solution
VEN en 0 0

.include $ROOT/benches/core_match_fixture.sp

.control
save vdd vcm vtune s1p s1n inp inn
op
let vtune_op = v(vtune)
let vcm_op = v(vcm)
print vtune_op vcm_op
ac dec 50 100k 10meg
let gain = vdb(s1p,s1n) - vdb(inp,inn)
meas ac ugf_hz when gain=0
.endc

.end
