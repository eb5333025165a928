* rails of the cells with no logic: the ties of tap_1 beside inv_1, then the current from VPWR to VGND
.csparam supply = {vdd}

* tap_1 and inv_1 abutted, extracted by benches/extract.tcl
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vin a 0 0
Iwell vpb 0 0
Isubstrate 0 vnb 0
Xrow a vgnd vnb vpb vpwr y rails_tap_inv_1

* each cell on its own supply
Vtap tap 0 {vdd}
Xtap 0 tap tap_1
Vfill1 fill1 0 {vdd}
Xfill1 0 0 fill1 fill1 fill_1
Vfill2 fill2 0 {vdd}
Xfill2 0 0 fill2 fill2 fill_2

.control
* ties: 1 uA out of the well, then 1 uA into the substrate
alter iwell dc = 1u
op
alter iwell dc = 0
alter isubstrate dc = 1u
op
alter isubstrate dc = 0
let well_drop = (op1.v(vpwr) - op1.v(vpb)) * 1000
let substrate_drop = (op2.v(vnb) - op2.v(vgnd)) * 1000
echo "tap_1_well_drop_mv = $&well_drop"
echo "tap_1_substrate_drop_mv = $&substrate_drop"

* leakage
op
let tap_leak = 0 - i(vtap) * 1e9
let fill1_leak = 0 - i(vfill1) * 1e9
let fill2_leak = 0 - i(vfill2) * 1e9
echo "tap_1_leak_na = $&tap_leak"
echo "fill_1_leak_na = $&fill1_leak"
echo "fill_2_leak_na = $&fill2_leak"
.endc
.end
