* inv_1 delays into four inv_1 inputs, from an inv_1 driver with the same load
.csparam supply = {vdd}

* The driver carries the same fanout of four, so that the edge at A is the one the
* cell gives itself.
Vpwr vpwr 0 {vdd}
Vin in 0 pulse(0 {vdd} 100p 100p 100p 1.4n 4n)
Xdriver in 0 0 vpwr vpwr a inv_1
Xside1 a 0 0 vpwr vpwr side1 inv_1
Xside2 a 0 0 vpwr vpwr side2 inv_1
Xside3 a 0 0 vpwr vpwr side3 inv_1
Xdut a 0 0 vpwr vpwr y inv_1
Xload1 y 0 0 vpwr vpwr load1 inv_1
Xload2 y 0 0 vpwr vpwr load2 inv_1
Xload3 y 0 0 vpwr vpwr load3 inv_1
Xload4 y 0 0 vpwr vpwr load4 inv_1

.control
tran 0.5p 3.2n
let half = supply / 2
let low = supply * 0.2
let high = supply * 0.8
meas tran tphl_s trig v(a) val = $&half rise = 1 targ v(y) val = $&half fall = 1
meas tran tplh_s trig v(a) val = $&half fall = 1 targ v(y) val = $&half rise = 1
meas tran a_rise_s trig v(a) val = $&low rise = 1 targ v(a) val = $&high rise = 1
meas tran a_fall_s trig v(a) val = $&high fall = 1 targ v(a) val = $&low fall = 1
meas tran y_rise_s trig v(y) val = $&low rise = 1 targ v(y) val = $&high rise = 1
meas tran y_fall_s trig v(y) val = $&high fall = 1 targ v(y) val = $&low fall = 1

let tplh_ps = tplh_s * 1e12
let tphl_ps = tphl_s * 1e12
let ratio = tplh_s / tphl_s
let a_rise_ps = a_rise_s * 1e12
let a_fall_ps = a_fall_s * 1e12
let y_rise_ps = y_rise_s * 1e12
let y_fall_ps = y_fall_s * 1e12
echo "tplh_over_tphl = $&ratio"
echo "tplh_ps = $&tplh_ps"
echo "tphl_ps = $&tphl_ps"
echo "a_rise_slew_ps = $&a_rise_ps"
echo "a_fall_slew_ps = $&a_fall_ps"
echo "y_rise_slew_ps = $&y_rise_ps"
echo "y_fall_slew_ps = $&y_fall_ps"
.endc
.end
