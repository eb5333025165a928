* inv_1 transfer curve: the rails first, then the curve, with levels as shares of VDD and the gain in V/V
.include $ROOT/build/benches/limits.spice
.csparam supply = {vdd}

Vpwr vpwr 0 {vdd}
Vin a 0 0
Xdut a 0 0 vpwr vpwr y inv_1

.control
* rails
alter vin dc = 0
op
alter vin dc = $&supply
op
let rail_high = op1.v(y) / supply
let rail_low = op2.v(y) / supply
echo "rail_high = $&rail_high"
echo "rail_low = $&rail_low"

* A curve that misses a rail has no meaning, so nothing more is printed.
if rail_high < inv_rail_high_min
  echo "inv_vtc: the output misses the high rail, so the curve is not measured"
  quit 0
end
if rail_low > inv_rail_low_max
  echo "inv_vtc: the output misses the low rail, so the curve is not measured"
  quit 0
end

* curve, 1 mV steps
dc vin 0 $&supply 1m
let gain = deriv(v(y))
let slope = -gain
meas dc vm_v find v(a) when v(y) = v(a)
meas dc vil_v find v(a) when gain = -1 fall = 1
meas dc vih_v find v(a) when gain = -1 rise = 1
meas dc voh_v find v(y) when gain = -1 fall = 1
meas dc vol_v find v(y) when gain = -1 rise = 1
meas dc steepest max slope
meas dc slope_vm find slope at = vm_v

let vm = vm_v / supply
let vil = vil_v / supply
let vih = vih_v / supply
let voh = voh_v / supply
let vol = vol_v / supply
let nm_high = voh - vih
let nm_low = vil - vol
echo "vm = $&vm"
echo "vil = $&vil"
echo "vih = $&vih"
echo "voh = $&voh"
echo "vol = $&vol"
echo "nm_high = $&nm_high"
echo "nm_low = $&nm_low"
echo "gain = $&steepest"
echo "gain_vm = $&slope_vm"
.endc
.end
