* inv_1 beside sky130_fd_sc_hd__inv_1: delay, energy per transition and leakage, one edge and one load
.csparam supply = {vdd}

* One driver feeds both inputs, so both cells see the same edge. Each cell has its own
* supply, so that its energy and leakage can be read from that source alone.
Vpwr vpwr 0 {vdd}
Vin in 0 dc 0 pulse(0 {vdd} 100p 100p 100p 1.4n 4n)
Xdriver in 0 0 vpwr vpwr a inv_1

Vours ours 0 {vdd}
Xours a 0 0 ours ours y_ours inv_1
Xours_load1 y_ours 0 0 vpwr vpwr ours_load1 inv_1
Xours_load2 y_ours 0 0 vpwr vpwr ours_load2 inv_1
Xours_load3 y_ours 0 0 vpwr vpwr ours_load3 inv_1
Xours_load4 y_ours 0 0 vpwr vpwr ours_load4 inv_1

Vhd hd 0 {vdd}
Xhd a 0 0 hd hd y_hd sky130_fd_sc_hd__inv_1
Xhd_load1 y_hd 0 0 vpwr vpwr hd_load1 inv_1
Xhd_load2 y_hd 0 0 vpwr vpwr hd_load2 inv_1
Xhd_load3 y_hd 0 0 vpwr vpwr hd_load3 inv_1
Xhd_load4 y_hd 0 0 vpwr vpwr hd_load4 inv_1

.control
* delays and energy over one rising and one falling input edge
tran 0.5p 3.2n
let half = supply / 2
meas tran ours_fall_s trig v(a) val = $&half rise = 1 targ v(y_ours) val = $&half fall = 1
meas tran ours_rise_s trig v(a) val = $&half fall = 1 targ v(y_ours) val = $&half rise = 1
meas tran hd_fall_s trig v(a) val = $&half rise = 1 targ v(y_hd) val = $&half fall = 1
meas tran hd_rise_s trig v(a) val = $&half fall = 1 targ v(y_hd) val = $&half rise = 1
let ours_power = -i(vours) * supply
let hd_power = -i(vhd) * supply
meas tran ours_cycle_j integ ours_power from = 0 to = 3.2n
meas tran hd_cycle_j integ hd_power from = 0 to = 3.2n

* leakage with A at 0, then at 1
alter vin dc = $&supply
op
alter vin dc = 0
op
let ours_leak_a0 = 0 - op1.i(vours) * 1e9
let ours_leak_a1 = 0 - op2.i(vours) * 1e9
let hd_leak_a0 = 0 - op1.i(vhd) * 1e9
let hd_leak_a1 = 0 - op2.i(vhd) * 1e9

let ours_delay = (tran1.ours_fall_s + tran1.ours_rise_s) / 2
let hd_delay = (tran1.hd_fall_s + tran1.hd_rise_s) / 2
let delay_ratio = ours_delay / hd_delay
let ours_energy = tran1.ours_cycle_j / 2
let hd_energy = tran1.hd_cycle_j / 2
let energy_ratio = ours_energy / hd_energy
let ours_leak = (ours_leak_a0 + ours_leak_a1) / 2
let hd_leak = (hd_leak_a0 + hd_leak_a1) / 2
let leak_ratio = ours_leak / hd_leak
echo "inv_1_delay_over_hd = $&delay_ratio"
echo "inv_1_energy_over_hd = $&energy_ratio"
echo "inv_1_leak_over_hd = $&leak_ratio"

let ours_tplh_ps = tran1.ours_rise_s * 1e12
let ours_tphl_ps = tran1.ours_fall_s * 1e12
let hd_tplh_ps = tran1.hd_rise_s * 1e12
let hd_tphl_ps = tran1.hd_fall_s * 1e12
let ours_energy_fj = ours_energy * 1e15
let hd_energy_fj = hd_energy * 1e15
echo "inv_1_tplh_ps = $&ours_tplh_ps"
echo "inv_1_tphl_ps = $&ours_tphl_ps"
echo "hd_inv_1_tplh_ps = $&hd_tplh_ps"
echo "hd_inv_1_tphl_ps = $&hd_tphl_ps"
echo "inv_1_energy_fj = $&ours_energy_fj"
echo "hd_inv_1_energy_fj = $&hd_energy_fj"
echo "inv_1_leak_a0_na = $&ours_leak_a0"
echo "inv_1_leak_a1_na = $&ours_leak_a1"
echo "hd_inv_1_leak_a0_na = $&hd_leak_a0"
echo "hd_inv_1_leak_a1_na = $&hd_leak_a1"
.endc
.end
