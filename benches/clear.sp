Clear of zr_idff_1 holding a one, with CLK high and with CLK low
.param vsupply={vdd}
Vhigh vdd_high 0 {vsupply}
Vlow vdd_low 0 {vsupply}
Vinput d 0 {vsupply}
Vctl ctl 0 {vsupply}
Vclk_high clk_high 0 {vsupply}
Vclk_low clk_low 0 pwl(0 0 0.5n 0 0.55n {vsupply} 1.5n {vsupply} 1.55n 0)
Vreset reset_b 0 pwl(0 {vsupply} 3n {vsupply} 3.05n 0)
xhigh d clk_high ctl reset_b q_high err_high vdd_high 0 zr_idff_1
xlow d clk_low ctl reset_b q_low err_low vdd_low 0 zr_idff_1
.control
tran 1p 8n
meas tran high_before find v(q_high) at=2.9n
meas tran low_before find v(q_low) at=2.9n
meas tran high_after find v(q_high) at=7.9n
meas tran low_after find v(q_low) at=7.9n
meas tran high_current find i(Vhigh) at=7.9n
meas tran low_current find i(Vlow) at=7.9n
let supply = v(vdd_high)
let held = min(high_before, low_before) / supply[0]
let cleared = max(high_after, low_after) / supply[0]
let current_na = max(abs(high_current), abs(low_current)) * 1e9
echo "held = $&held"
echo "cleared = $&cleared"
echo "current_na = $&current_na"
.endc
.end
