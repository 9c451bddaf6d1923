Clear of zr_idff_1 holding a one, with CLK high, with CLK low, and with CLK running
.param vsupply={vdd}
Vhigh vdd_high 0 {vsupply}
Vlow vdd_low 0 {vsupply}
Vrun vdd_run 0 {vsupply}
Vinput d 0 {vsupply}
Vctl ctl 0 {vsupply}
Vclk_high clk_high 0 {vsupply}
Vclk_low clk_low 0 pwl(0 0 0.5n 0 0.55n {vsupply} 1.5n {vsupply} 1.55n 0)
Vreset reset_b 0 pwl(0 {vsupply} 3n {vsupply} 3.05n 0)
xhigh d clk_high ctl reset_b q_high err_high vdd_high 0 zr_idff_1
xlow d clk_low ctl reset_b q_low err_low vdd_low 0 zr_idff_1

* OUTPUT LOADS  the max_capacitance of Q and ERR in the Liberty views
Cq_high q_high 0 147.5f
Cq_low q_low 0 147.5f
Cq_run q_run 0 147.5f
Cerr_high err_high 0 6f
Cerr_low err_low 0 6f
Cerr_run err_run 0 6f

* RUNNING CLOCK  RESET_B falls while CLK is low, then three cycles with D high and the window opened
Vclk_run clk_run 0 pulse(0 {vsupply} 0.5n 50p 50p 2.45n 5n)
Vctl_run ctl_run 0 pulse({vsupply} 0 1.0n 50p 50p 1.95n 5n)
Vreset_run reset_run 0 pwl(0 {vsupply} 4n {vsupply} 4.05n 0)
xrun d clk_run ctl_run reset_run q_run err_run vdd_run 0 zr_idff_1
.control
tran 1p 18n
meas tran high_before find v(q_high) at=2.9n
meas tran low_before find v(q_low) at=2.9n
meas tran run_before find v(q_run) at=3.9n
meas tran high_after find v(q_high) at=7.9n
meas tran low_after find v(q_low) at=7.9n
meas tran run_after find v(q_run) at=17.4n
meas tran high_current find i(Vhigh) at=7.9n
meas tran low_current find i(Vlow) at=7.9n
meas tran run_current find i(Vrun) at=17.4n
meas tran run_err max v(err_run) from=4n to=18n
let supply = v(vdd_high)
let held = min(min(high_before, low_before), run_before) / supply[0]
let cleared = max(max(high_after, low_after), run_after) / supply[0]
let current_na = max(max(abs(high_current), abs(low_current)), abs(run_current)) * 1e9
let err_peak = run_err / supply[0]
echo "held = $&held"
echo "cleared = $&cleared"
echo "current_na = $&current_na"
echo "err_peak = $&err_peak"
.endc
.end
