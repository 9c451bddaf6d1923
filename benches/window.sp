* zr_idff_1 detection window, eight registers on zr_eclk_1 with the loads of a full cluster
* Written by benches/window_bench.py from benches/window.toml; do not edit.
.option reltol=1e-3 chgtol=1e-14 noopiter
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.2n 0.05n 0.05n 2.45n 5n)
xclk clk ckl ctl pck vdd 0 zr_eclk_1
vd0 d0 0 0
x0 d0 ckl ctl vdd q0 err0 vdd 0 zr_idff_1
cq0 q0 0 1.475000e-13
xtree0 0 err0 0 0 sg13_lv_nmos w=0.80u l=0.13u ng=1
cerr0 err0 0 6.000000e-15
vd1 d1 0 0
x1 d1 ckl ctl vdd q1 err1 vdd 0 zr_idff_1
cq1 q1 0 1.475000e-13
xtree1 0 err1 0 0 sg13_lv_nmos w=0.80u l=0.13u ng=1
cerr1 err1 0 6.000000e-15
vd2 d2 0 0
x2 d2 ckl ctl vdd q2 err2 vdd 0 zr_idff_1
cq2 q2 0 1.475000e-13
xtree2 0 err2 0 0 sg13_lv_nmos w=0.80u l=0.13u ng=1
cerr2 err2 0 6.000000e-15
vd3 d3 0 0
x3 d3 ckl ctl vdd q3 err3 vdd 0 zr_idff_1
cq3 q3 0 1.475000e-13
xtree3 0 err3 0 0 sg13_lv_nmos w=0.80u l=0.13u ng=1
cerr3 err3 0 6.000000e-15
vd4 d4 0 {vdd}
x4 d4 ckl ctl vdd q4 err4 vdd 0 zr_idff_1
cq4 q4 0 1.475000e-13
xtree4 0 err4 0 0 sg13_lv_nmos w=0.80u l=0.13u ng=1
cerr4 err4 0 6.000000e-15
vd5 d5 0 {vdd}
x5 d5 ckl ctl vdd q5 err5 vdd 0 zr_idff_1
cq5 q5 0 1.475000e-13
xtree5 0 err5 0 0 sg13_lv_nmos w=0.80u l=0.13u ng=1
cerr5 err5 0 6.000000e-15
vd6 d6 0 {vdd}
x6 d6 ckl ctl vdd q6 err6 vdd 0 zr_idff_1
cq6 q6 0 1.475000e-13
xtree6 0 err6 0 0 sg13_lv_nmos w=0.80u l=0.13u ng=1
cerr6 err6 0 6.000000e-15
vd7 d7 0 {vdd}
x7 d7 ckl ctl vdd q7 err7 vdd 0 zr_idff_1
cq7 q7 0 1.475000e-13
xtree7 0 err7 0 0 sg13_lv_nmos w=0.80u l=0.13u ng=1
cerr7 err7 0 6.000000e-15
.ic v(x0.sn)={vdd}
.ic v(x1.sn)={vdd}
.ic v(x2.sn)={vdd}
.ic v(x3.sn)={vdd}
.ic v(x4.sn)=0
.ic v(x5.sn)=0
.ic v(x6.sn)=0
.ic v(x7.sn)=0
cwire_ckl ckl 0 4.651000e-15
cwire_ctl ctl 0 4.651000e-15
cwire_pck pck 0 4.651000e-15
xfoot0 0 pck 0 0 sg13_lv_nmos w=2.00u l=0.13u ng=2
xprecharge0 vdd pck vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
xfoot1 0 pck 0 0 sg13_lv_nmos w=2.00u l=0.13u ng=2
xprecharge1 vdd pck vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
xfoot2 0 pck 0 0 sg13_lv_nmos w=2.00u l=0.13u ng=2
xprecharge2 vdd pck vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
.control
set num_threads=1
let supply = @vvdd[dc]
let known = 0
if abs(supply - 1.2) < 1e-6
  let known = 1
  echo "zurin window corner name=typ_1p20V_25C supply=$&supply"
  alter @vd0[pwl] = [ 0.000000000e+00 0 4.700000000e-09 0 4.750000000e-09 1.2 9.700000000e-09 1.2 9.750000000e-09 0 ]
  alter @vd1[pwl] = [ 0.000000000e+00 0 5.250000000e-09 0 5.300000000e-09 1.2 1.025000000e-08 1.2 1.030000000e-08 0 ]
  alter @vd2[pwl] = [ 0.000000000e+00 0 5.465000000e-09 0 5.515000000e-09 1.2 1.046500000e-08 1.2 1.051500000e-08 0 1.555500000e-08 0 1.560500000e-08 1.2 ]
  alter @vd3[pwl] = [ 0.000000000e+00 0 5.645000000e-09 0 5.695000000e-09 1.2 1.064500000e-08 1.2 1.069500000e-08 0 ]
  alter @vd4[pwl] = [ 0.000000000e+00 1.2 6.492500000e-09 1.2 6.542500000e-09 0 1.149250000e-08 0 1.154250000e-08 1.2 ]
  alter @vd5[pwl] = [ 0.000000000e+00 1.2 7.340000000e-09 1.2 7.390000000e-09 0 1.234000000e-08 0 1.239000000e-08 1.2 ]
  alter @vd6[pwl] = [ 0.000000000e+00 1.2 7.545000000e-09 1.2 7.595000000e-09 0 1.254500000e-08 0 1.259500000e-08 1.2 1.744250000e-08 1.2 1.749250000e-08 0 ]
  alter @vd7[pwl] = [ 0.000000000e+00 1.2 7.645000000e-09 1.2 7.695000000e-09 0 1.264500000e-08 0 1.269500000e-08 1.2 ]
  tran 0.01n 19.645n 0 0.02n
  meas tran clk_rise when v(clk)=0.6 rise=2
  meas tran clk_fall when v(clk)=0.6 fall=2
  meas tran ctl_fall when v(ctl)=0.6 fall=2
  meas tran ctl_rise when v(ctl)=0.6 rise=2
  meas tran ckl_fall when v(ckl)=0.6 fall=2
  echo "zurin window clock cycle=1 clk_rise=$&clk_rise clk_fall=$&clk_fall ctl_fall=$&ctl_fall ctl_rise=$&ctl_rise ckl_fall=$&ckl_fall"
  meas tran err_peak max v(err0) from=4.625n to=9.625n
  meas tran q_end find v(q0) at=9.625n
  meas tran d_edge when v(d0)=0.6 cross=1
  echo "zurin window edge register=0 cycle=1 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err1) from=4.625n to=9.625n
  meas tran q_end find v(q1) at=9.625n
  meas tran d_edge when v(d1)=0.6 cross=1
  echo "zurin window edge register=1 cycle=1 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err2) from=4.625n to=9.625n
  meas tran q_end find v(q2) at=9.625n
  meas tran d_edge when v(d2)=0.6 cross=1
  echo "zurin window edge register=2 cycle=1 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err3) from=4.625n to=9.625n
  meas tran q_end find v(q3) at=9.625n
  meas tran d_edge when v(d3)=0.6 cross=1
  echo "zurin window edge register=3 cycle=1 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err4) from=4.625n to=9.625n
  meas tran q_end find v(q4) at=9.625n
  meas tran d_edge when v(d4)=0.6 cross=1
  echo "zurin window edge register=4 cycle=1 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err5) from=4.625n to=9.625n
  meas tran q_end find v(q5) at=9.625n
  meas tran d_edge when v(d5)=0.6 cross=1
  echo "zurin window edge register=5 cycle=1 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err6) from=4.625n to=9.625n
  meas tran q_end find v(q6) at=9.625n
  meas tran d_edge when v(d6)=0.6 cross=1
  echo "zurin window edge register=6 cycle=1 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err7) from=4.625n to=9.625n
  meas tran q_end find v(q7) at=9.625n
  meas tran d_edge when v(d7)=0.6 cross=1
  echo "zurin window edge register=7 cycle=1 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran clk_rise when v(clk)=0.6 rise=3
  meas tran clk_fall when v(clk)=0.6 fall=3
  meas tran ctl_fall when v(ctl)=0.6 fall=3
  meas tran ctl_rise when v(ctl)=0.6 rise=3
  meas tran ckl_fall when v(ckl)=0.6 fall=3
  echo "zurin window clock cycle=2 clk_rise=$&clk_rise clk_fall=$&clk_fall ctl_fall=$&ctl_fall ctl_rise=$&ctl_rise ckl_fall=$&ckl_fall"
  meas tran err_peak max v(err0) from=9.625n to=14.625n
  meas tran q_end find v(q0) at=14.625n
  meas tran d_edge when v(d0)=0.6 cross=2
  echo "zurin window edge register=0 cycle=2 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err1) from=9.625n to=14.625n
  meas tran q_end find v(q1) at=14.625n
  meas tran d_edge when v(d1)=0.6 cross=2
  echo "zurin window edge register=1 cycle=2 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err2) from=9.625n to=14.625n
  meas tran q_end find v(q2) at=14.625n
  meas tran d_edge when v(d2)=0.6 cross=2
  echo "zurin window edge register=2 cycle=2 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err3) from=9.625n to=14.625n
  meas tran q_end find v(q3) at=14.625n
  meas tran d_edge when v(d3)=0.6 cross=2
  echo "zurin window edge register=3 cycle=2 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err4) from=9.625n to=14.625n
  meas tran q_end find v(q4) at=14.625n
  meas tran d_edge when v(d4)=0.6 cross=2
  echo "zurin window edge register=4 cycle=2 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err5) from=9.625n to=14.625n
  meas tran q_end find v(q5) at=14.625n
  meas tran d_edge when v(d5)=0.6 cross=2
  echo "zurin window edge register=5 cycle=2 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err6) from=9.625n to=14.625n
  meas tran q_end find v(q6) at=14.625n
  meas tran d_edge when v(d6)=0.6 cross=2
  echo "zurin window edge register=6 cycle=2 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err7) from=9.625n to=14.625n
  meas tran q_end find v(q7) at=14.625n
  meas tran d_edge when v(d7)=0.6 cross=2
  echo "zurin window edge register=7 cycle=2 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran clk_rise when v(clk)=0.6 rise=4
  meas tran clk_fall when v(clk)=0.6 fall=4
  meas tran ctl_fall when v(ctl)=0.6 fall=4
  meas tran ctl_rise when v(ctl)=0.6 rise=4
  meas tran ckl_fall when v(ckl)=0.6 fall=4
  echo "zurin window clock cycle=3 clk_rise=$&clk_rise clk_fall=$&clk_fall ctl_fall=$&ctl_fall ctl_rise=$&ctl_rise ckl_fall=$&ckl_fall"
  meas tran err_peak max v(err0) from=14.625n to=19.625n
  meas tran q_end find v(q0) at=19.625n
  echo "zurin window edge register=0 cycle=3 err_peak=$&err_peak q_end=$&q_end"
  meas tran err_peak max v(err1) from=14.625n to=19.625n
  meas tran q_end find v(q1) at=19.625n
  echo "zurin window edge register=1 cycle=3 err_peak=$&err_peak q_end=$&q_end"
  meas tran err_peak max v(err2) from=14.625n to=19.625n
  meas tran q_end find v(q2) at=19.625n
  meas tran d_edge when v(d2)=0.6 cross=3
  echo "zurin window edge register=2 cycle=3 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err3) from=14.625n to=19.625n
  meas tran q_end find v(q3) at=19.625n
  echo "zurin window edge register=3 cycle=3 err_peak=$&err_peak q_end=$&q_end"
  meas tran err_peak max v(err4) from=14.625n to=19.625n
  meas tran q_end find v(q4) at=19.625n
  echo "zurin window edge register=4 cycle=3 err_peak=$&err_peak q_end=$&q_end"
  meas tran err_peak max v(err5) from=14.625n to=19.625n
  meas tran q_end find v(q5) at=19.625n
  echo "zurin window edge register=5 cycle=3 err_peak=$&err_peak q_end=$&q_end"
  meas tran err_peak max v(err6) from=14.625n to=19.625n
  meas tran q_end find v(q6) at=19.625n
  meas tran d_edge when v(d6)=0.6 cross=3
  echo "zurin window edge register=6 cycle=3 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err7) from=14.625n to=19.625n
  meas tran q_end find v(q7) at=19.625n
  echo "zurin window edge register=7 cycle=3 err_peak=$&err_peak q_end=$&q_end"
  meas tran err_peak max v(err4) from=4.625n to=9.625n
  if err_peak > 1.08
    meas tran d_edge when v(d4)=0.6 cross=1
    meas tran err_rise when v(err4)=0.6 rise=1 from=$&d_edge
    meas tran ctl_rise when v(ctl)=0.6 rise=1 from=$&d_edge
    let later = ctl_rise
    if err_rise > ctl_rise
      let later = err_rise
    end
    meas tran err_fall when v(err4)=0.6 fall=1 from=$&later
    echo "zurin window delay cycle=1 d_edge=$&d_edge err_rise=$&err_rise ctl_rise=$&ctl_rise err_fall=$&err_fall"
  end
  meas tran err_peak max v(err4) from=9.625n to=14.625n
  if err_peak > 1.08
    meas tran d_edge when v(d4)=0.6 cross=2
    meas tran err_rise when v(err4)=0.6 rise=1 from=$&d_edge
    meas tran ctl_rise when v(ctl)=0.6 rise=1 from=$&d_edge
    let later = ctl_rise
    if err_rise > ctl_rise
      let later = err_rise
    end
    meas tran err_fall when v(err4)=0.6 fall=1 from=$&later
    echo "zurin window delay cycle=2 d_edge=$&d_edge err_rise=$&err_rise ctl_rise=$&ctl_rise err_fall=$&err_fall"
  end
  destroy all
  set low0 = 3.250000000e-10
  set high0 = 1.325000000e-09
  set low1 = 3.250000000e-10
  set high1 = 1.325000000e-09
  set low2 = 1.525000000e-09
  set high2 = 2.675000000e-09
  set low3 = 1.525000000e-09
  set high3 = 2.675000000e-09
  set low4 = 3.250000000e-10
  set high4 = 1.325000000e-09
  set low5 = 3.250000000e-10
  set high5 = 1.325000000e-09
  set low6 = 1.525000000e-09
  set high6 = 2.675000000e-09
  set low7 = 1.525000000e-09
  set high7 = 2.675000000e-09
  let edge_start = $low0 - 2.5e-11
  let edge_end = $low0 + 2.5e-11
  alter @vd0[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.2 ]
  let edge_start = $low1 - 2.5e-11
  let edge_end = $low1 + 2.5e-11
  alter @vd1[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.2 ]
  let edge_start = $low2 - 2.5e-11
  let edge_end = $low2 + 2.5e-11
  alter @vd2[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.2 ]
  let edge_start = $low3 - 2.5e-11
  let edge_end = $low3 + 2.5e-11
  alter @vd3[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.2 ]
  let edge_start = $low4 - 2.5e-11
  let edge_end = $low4 + 2.5e-11
  alter @vd4[pwl] = [ 0 1.2 $&edge_start 1.2 $&edge_end 0 ]
  let edge_start = $low5 - 2.5e-11
  let edge_end = $low5 + 2.5e-11
  alter @vd5[pwl] = [ 0 1.2 $&edge_start 1.2 $&edge_end 0 ]
  let edge_start = $low6 - 2.5e-11
  let edge_end = $low6 + 2.5e-11
  alter @vd6[pwl] = [ 0 1.2 $&edge_start 1.2 $&edge_end 0 ]
  let edge_start = $low7 - 2.5e-11
  let edge_end = $low7 + 2.5e-11
  alter @vd7[pwl] = [ 0 1.2 $&edge_start 1.2 $&edge_end 0 ]
  tran 0.01n 3.425n 0 0.02n
  meas tran clk_rise when v(clk)=0.6 rise=1
  echo "zurin window search_clock step=low clk_rise=$&clk_rise"
  meas tran d_edge when v(d0)=0.6 cross=1
  meas tran err_peak0 max v(err0) from=$&d_edge to=3.425n
  echo "zurin window search step=low register=0 moment=$low0 d_edge=$&d_edge err_peak=$&err_peak0"
  meas tran d_edge when v(d1)=0.6 cross=1
  meas tran err_peak1 max v(err1) from=$&d_edge to=3.425n
  echo "zurin window search step=low register=1 moment=$low1 d_edge=$&d_edge err_peak=$&err_peak1"
  meas tran d_edge when v(d2)=0.6 cross=1
  meas tran err_peak2 max v(err2) from=$&d_edge to=3.425n
  echo "zurin window search step=low register=2 moment=$low2 d_edge=$&d_edge err_peak=$&err_peak2"
  meas tran d_edge when v(d3)=0.6 cross=1
  meas tran err_peak3 max v(err3) from=$&d_edge to=3.425n
  echo "zurin window search step=low register=3 moment=$low3 d_edge=$&d_edge err_peak=$&err_peak3"
  meas tran d_edge when v(d4)=0.6 cross=1
  meas tran err_peak4 max v(err4) from=$&d_edge to=3.425n
  echo "zurin window search step=low register=4 moment=$low4 d_edge=$&d_edge err_peak=$&err_peak4"
  meas tran d_edge when v(d5)=0.6 cross=1
  meas tran err_peak5 max v(err5) from=$&d_edge to=3.425n
  echo "zurin window search step=low register=5 moment=$low5 d_edge=$&d_edge err_peak=$&err_peak5"
  meas tran d_edge when v(d6)=0.6 cross=1
  meas tran err_peak6 max v(err6) from=$&d_edge to=3.425n
  echo "zurin window search step=low register=6 moment=$low6 d_edge=$&d_edge err_peak=$&err_peak6"
  meas tran d_edge when v(d7)=0.6 cross=1
  meas tran err_peak7 max v(err7) from=$&d_edge to=3.425n
  echo "zurin window search step=low register=7 moment=$low7 d_edge=$&d_edge err_peak=$&err_peak7"
  destroy all
  let edge_start = $high0 - 2.5e-11
  let edge_end = $high0 + 2.5e-11
  alter @vd0[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.2 ]
  let edge_start = $high1 - 2.5e-11
  let edge_end = $high1 + 2.5e-11
  alter @vd1[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.2 ]
  let edge_start = $high2 - 2.5e-11
  let edge_end = $high2 + 2.5e-11
  alter @vd2[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.2 ]
  let edge_start = $high3 - 2.5e-11
  let edge_end = $high3 + 2.5e-11
  alter @vd3[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.2 ]
  let edge_start = $high4 - 2.5e-11
  let edge_end = $high4 + 2.5e-11
  alter @vd4[pwl] = [ 0 1.2 $&edge_start 1.2 $&edge_end 0 ]
  let edge_start = $high5 - 2.5e-11
  let edge_end = $high5 + 2.5e-11
  alter @vd5[pwl] = [ 0 1.2 $&edge_start 1.2 $&edge_end 0 ]
  let edge_start = $high6 - 2.5e-11
  let edge_end = $high6 + 2.5e-11
  alter @vd6[pwl] = [ 0 1.2 $&edge_start 1.2 $&edge_end 0 ]
  let edge_start = $high7 - 2.5e-11
  let edge_end = $high7 + 2.5e-11
  alter @vd7[pwl] = [ 0 1.2 $&edge_start 1.2 $&edge_end 0 ]
  tran 0.01n 3.425n 0 0.02n
  meas tran clk_rise when v(clk)=0.6 rise=1
  echo "zurin window search_clock step=high clk_rise=$&clk_rise"
  meas tran d_edge when v(d0)=0.6 cross=1
  meas tran err_peak0 max v(err0) from=$&d_edge to=3.425n
  echo "zurin window search step=high register=0 moment=$high0 d_edge=$&d_edge err_peak=$&err_peak0"
  meas tran d_edge when v(d1)=0.6 cross=1
  meas tran err_peak1 max v(err1) from=$&d_edge to=3.425n
  echo "zurin window search step=high register=1 moment=$high1 d_edge=$&d_edge err_peak=$&err_peak1"
  meas tran d_edge when v(d2)=0.6 cross=1
  meas tran err_peak2 max v(err2) from=$&d_edge to=3.425n
  echo "zurin window search step=high register=2 moment=$high2 d_edge=$&d_edge err_peak=$&err_peak2"
  meas tran d_edge when v(d3)=0.6 cross=1
  meas tran err_peak3 max v(err3) from=$&d_edge to=3.425n
  echo "zurin window search step=high register=3 moment=$high3 d_edge=$&d_edge err_peak=$&err_peak3"
  meas tran d_edge when v(d4)=0.6 cross=1
  meas tran err_peak4 max v(err4) from=$&d_edge to=3.425n
  echo "zurin window search step=high register=4 moment=$high4 d_edge=$&d_edge err_peak=$&err_peak4"
  meas tran d_edge when v(d5)=0.6 cross=1
  meas tran err_peak5 max v(err5) from=$&d_edge to=3.425n
  echo "zurin window search step=high register=5 moment=$high5 d_edge=$&d_edge err_peak=$&err_peak5"
  meas tran d_edge when v(d6)=0.6 cross=1
  meas tran err_peak6 max v(err6) from=$&d_edge to=3.425n
  echo "zurin window search step=high register=6 moment=$high6 d_edge=$&d_edge err_peak=$&err_peak6"
  meas tran d_edge when v(d7)=0.6 cross=1
  meas tran err_peak7 max v(err7) from=$&d_edge to=3.425n
  echo "zurin window search step=high register=7 moment=$high7 d_edge=$&d_edge err_peak=$&err_peak7"
  destroy all
  repeat 9
    let next = ($low0 + $high0) / 2
    set moment0 = "$&next"
    let next = ($low1 + $high1) / 2
    set moment1 = "$&next"
    let next = ($low2 + $high2) / 2
    set moment2 = "$&next"
    let next = ($low3 + $high3) / 2
    set moment3 = "$&next"
    let next = ($low4 + $high4) / 2
    set moment4 = "$&next"
    let next = ($low5 + $high5) / 2
    set moment5 = "$&next"
    let next = ($low6 + $high6) / 2
    set moment6 = "$&next"
    let next = ($low7 + $high7) / 2
    set moment7 = "$&next"
    let edge_start = $moment0 - 2.5e-11
    let edge_end = $moment0 + 2.5e-11
    alter @vd0[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.2 ]
    let edge_start = $moment1 - 2.5e-11
    let edge_end = $moment1 + 2.5e-11
    alter @vd1[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.2 ]
    let edge_start = $moment2 - 2.5e-11
    let edge_end = $moment2 + 2.5e-11
    alter @vd2[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.2 ]
    let edge_start = $moment3 - 2.5e-11
    let edge_end = $moment3 + 2.5e-11
    alter @vd3[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.2 ]
    let edge_start = $moment4 - 2.5e-11
    let edge_end = $moment4 + 2.5e-11
    alter @vd4[pwl] = [ 0 1.2 $&edge_start 1.2 $&edge_end 0 ]
    let edge_start = $moment5 - 2.5e-11
    let edge_end = $moment5 + 2.5e-11
    alter @vd5[pwl] = [ 0 1.2 $&edge_start 1.2 $&edge_end 0 ]
    let edge_start = $moment6 - 2.5e-11
    let edge_end = $moment6 + 2.5e-11
    alter @vd6[pwl] = [ 0 1.2 $&edge_start 1.2 $&edge_end 0 ]
    let edge_start = $moment7 - 2.5e-11
    let edge_end = $moment7 + 2.5e-11
    alter @vd7[pwl] = [ 0 1.2 $&edge_start 1.2 $&edge_end 0 ]
    tran 0.01n 3.425n 0 0.02n
    meas tran clk_rise when v(clk)=0.6 rise=1
    echo "zurin window search_clock step=bisect clk_rise=$&clk_rise"
    meas tran d_edge when v(d0)=0.6 cross=1
    meas tran err_peak0 max v(err0) from=$&d_edge to=3.425n
    echo "zurin window search step=bisect register=0 moment=$moment0 d_edge=$&d_edge err_peak=$&err_peak0"
    meas tran d_edge when v(d1)=0.6 cross=1
    meas tran err_peak1 max v(err1) from=$&d_edge to=3.425n
    echo "zurin window search step=bisect register=1 moment=$moment1 d_edge=$&d_edge err_peak=$&err_peak1"
    meas tran d_edge when v(d2)=0.6 cross=1
    meas tran err_peak2 max v(err2) from=$&d_edge to=3.425n
    echo "zurin window search step=bisect register=2 moment=$moment2 d_edge=$&d_edge err_peak=$&err_peak2"
    meas tran d_edge when v(d3)=0.6 cross=1
    meas tran err_peak3 max v(err3) from=$&d_edge to=3.425n
    echo "zurin window search step=bisect register=3 moment=$moment3 d_edge=$&d_edge err_peak=$&err_peak3"
    meas tran d_edge when v(d4)=0.6 cross=1
    meas tran err_peak4 max v(err4) from=$&d_edge to=3.425n
    echo "zurin window search step=bisect register=4 moment=$moment4 d_edge=$&d_edge err_peak=$&err_peak4"
    meas tran d_edge when v(d5)=0.6 cross=1
    meas tran err_peak5 max v(err5) from=$&d_edge to=3.425n
    echo "zurin window search step=bisect register=5 moment=$moment5 d_edge=$&d_edge err_peak=$&err_peak5"
    meas tran d_edge when v(d6)=0.6 cross=1
    meas tran err_peak6 max v(err6) from=$&d_edge to=3.425n
    echo "zurin window search step=bisect register=6 moment=$moment6 d_edge=$&d_edge err_peak=$&err_peak6"
    meas tran d_edge when v(d7)=0.6 cross=1
    meas tran err_peak7 max v(err7) from=$&d_edge to=3.425n
    echo "zurin window search step=bisect register=7 moment=$moment7 d_edge=$&d_edge err_peak=$&err_peak7"
    if err_peak0 > 0.12
      set high0 = "$moment0"
    else
      set low0 = "$moment0"
    end
    if err_peak1 > 1.08
      set high1 = "$moment1"
    else
      set low1 = "$moment1"
    end
    if err_peak2 > 0.12
      set low2 = "$moment2"
    else
      set high2 = "$moment2"
    end
    if err_peak3 > 1.08
      set low3 = "$moment3"
    else
      set high3 = "$moment3"
    end
    if err_peak4 > 0.12
      set high4 = "$moment4"
    else
      set low4 = "$moment4"
    end
    if err_peak5 > 1.08
      set high5 = "$moment5"
    else
      set low5 = "$moment5"
    end
    if err_peak6 > 0.12
      set low6 = "$moment6"
    else
      set high6 = "$moment6"
    end
    if err_peak7 > 1.08
      set low7 = "$moment7"
    else
      set high7 = "$moment7"
    end
    destroy all
  end
  alter @vclk[pulse] = [ 0 1.2 0.2n 0.05n 0.05n 999.95n 2000.85n ]
  alter @vd0[pwl] = [ 0 0 1 0 ]
  alter @vd1[pwl] = [ 0 0 1 0 ]
  alter @vd2[pwl] = [ 0 0 1 0 ]
  alter @vd3[pwl] = [ 0 0 1 0 ]
  alter @vd4[pwl] = [ 0 1.2 1 1.2 ]
  alter @vd5[pwl] = [ 0 1.2 1 1.2 ]
  alter @vd6[pwl] = [ 0 1.2 1 1.2 ]
  alter @vd7[pwl] = [ 0 1.2 1 1.2 ]
  tran 0.01n 1000.43n 0 2n
  meas tran clk_rise when v(clk)=0.6 rise=1
  meas tran clk_fall when v(clk)=0.6 fall=1
  echo "zurin window long_clock clk_rise=$&clk_rise clk_fall=$&clk_fall"
  meas tran err_peak max v(err0) from=$&clk_rise to=$&clk_fall
  echo "zurin window long register=0 err_peak=$&err_peak"
  meas tran err_peak max v(err1) from=$&clk_rise to=$&clk_fall
  echo "zurin window long register=1 err_peak=$&err_peak"
  meas tran err_peak max v(err2) from=$&clk_rise to=$&clk_fall
  echo "zurin window long register=2 err_peak=$&err_peak"
  meas tran err_peak max v(err3) from=$&clk_rise to=$&clk_fall
  echo "zurin window long register=3 err_peak=$&err_peak"
  meas tran err_peak max v(err4) from=$&clk_rise to=$&clk_fall
  echo "zurin window long register=4 err_peak=$&err_peak"
  meas tran err_peak max v(err5) from=$&clk_rise to=$&clk_fall
  echo "zurin window long register=5 err_peak=$&err_peak"
  meas tran err_peak max v(err6) from=$&clk_rise to=$&clk_fall
  echo "zurin window long register=6 err_peak=$&err_peak"
  meas tran err_peak max v(err7) from=$&clk_rise to=$&clk_fall
  echo "zurin window long register=7 err_peak=$&err_peak"
  destroy all
end
if abs(supply - 1.08) < 1e-6
  let known = 1
  echo "zurin window corner name=slow_1p08V_125C supply=$&supply"
  alter @vd0[pwl] = [ 0.000000000e+00 0 4.700000000e-09 0 4.750000000e-09 1.08 9.700000000e-09 1.08 9.750000000e-09 0 ]
  alter @vd1[pwl] = [ 0.000000000e+00 0 5.250000000e-09 0 5.300000000e-09 1.08 1.025000000e-08 1.08 1.030000000e-08 0 ]
  alter @vd2[pwl] = [ 0.000000000e+00 0 5.610000000e-09 0 5.660000000e-09 1.08 1.061000000e-08 1.08 1.066000000e-08 0 1.575250000e-08 0 1.580250000e-08 1.08 ]
  alter @vd3[pwl] = [ 0.000000000e+00 0 5.895000000e-09 0 5.945000000e-09 1.08 1.089500000e-08 1.08 1.094500000e-08 0 ]
  alter @vd4[pwl] = [ 0.000000000e+00 1.08 6.330000000e-09 1.08 6.380000000e-09 0 1.133000000e-08 0 1.138000000e-08 1.08 ]
  alter @vd5[pwl] = [ 0.000000000e+00 1.08 6.765000000e-09 1.08 6.815000000e-09 0 1.176500000e-08 0 1.181500000e-08 1.08 ]
  alter @vd6[pwl] = [ 0.000000000e+00 1.08 7.400000000e-09 1.08 7.450000000e-09 0 1.240000000e-08 0 1.245000000e-08 1.08 1.708250000e-08 1.08 1.713250000e-08 0 ]
  alter @vd7[pwl] = [ 0.000000000e+00 1.08 7.500000000e-09 1.08 7.550000000e-09 0 1.250000000e-08 0 1.255000000e-08 1.08 ]
  tran 0.01n 19.645n 0 0.02n
  meas tran clk_rise when v(clk)=0.54 rise=2
  meas tran clk_fall when v(clk)=0.54 fall=2
  meas tran ctl_fall when v(ctl)=0.54 fall=2
  meas tran ctl_rise when v(ctl)=0.54 rise=2
  meas tran ckl_fall when v(ckl)=0.54 fall=2
  echo "zurin window clock cycle=1 clk_rise=$&clk_rise clk_fall=$&clk_fall ctl_fall=$&ctl_fall ctl_rise=$&ctl_rise ckl_fall=$&ckl_fall"
  meas tran err_peak max v(err0) from=4.625n to=9.625n
  meas tran q_end find v(q0) at=9.625n
  meas tran d_edge when v(d0)=0.54 cross=1
  echo "zurin window edge register=0 cycle=1 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err1) from=4.625n to=9.625n
  meas tran q_end find v(q1) at=9.625n
  meas tran d_edge when v(d1)=0.54 cross=1
  echo "zurin window edge register=1 cycle=1 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err2) from=4.625n to=9.625n
  meas tran q_end find v(q2) at=9.625n
  meas tran d_edge when v(d2)=0.54 cross=1
  echo "zurin window edge register=2 cycle=1 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err3) from=4.625n to=9.625n
  meas tran q_end find v(q3) at=9.625n
  meas tran d_edge when v(d3)=0.54 cross=1
  echo "zurin window edge register=3 cycle=1 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err4) from=4.625n to=9.625n
  meas tran q_end find v(q4) at=9.625n
  meas tran d_edge when v(d4)=0.54 cross=1
  echo "zurin window edge register=4 cycle=1 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err5) from=4.625n to=9.625n
  meas tran q_end find v(q5) at=9.625n
  meas tran d_edge when v(d5)=0.54 cross=1
  echo "zurin window edge register=5 cycle=1 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err6) from=4.625n to=9.625n
  meas tran q_end find v(q6) at=9.625n
  meas tran d_edge when v(d6)=0.54 cross=1
  echo "zurin window edge register=6 cycle=1 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err7) from=4.625n to=9.625n
  meas tran q_end find v(q7) at=9.625n
  meas tran d_edge when v(d7)=0.54 cross=1
  echo "zurin window edge register=7 cycle=1 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran clk_rise when v(clk)=0.54 rise=3
  meas tran clk_fall when v(clk)=0.54 fall=3
  meas tran ctl_fall when v(ctl)=0.54 fall=3
  meas tran ctl_rise when v(ctl)=0.54 rise=3
  meas tran ckl_fall when v(ckl)=0.54 fall=3
  echo "zurin window clock cycle=2 clk_rise=$&clk_rise clk_fall=$&clk_fall ctl_fall=$&ctl_fall ctl_rise=$&ctl_rise ckl_fall=$&ckl_fall"
  meas tran err_peak max v(err0) from=9.625n to=14.625n
  meas tran q_end find v(q0) at=14.625n
  meas tran d_edge when v(d0)=0.54 cross=2
  echo "zurin window edge register=0 cycle=2 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err1) from=9.625n to=14.625n
  meas tran q_end find v(q1) at=14.625n
  meas tran d_edge when v(d1)=0.54 cross=2
  echo "zurin window edge register=1 cycle=2 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err2) from=9.625n to=14.625n
  meas tran q_end find v(q2) at=14.625n
  meas tran d_edge when v(d2)=0.54 cross=2
  echo "zurin window edge register=2 cycle=2 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err3) from=9.625n to=14.625n
  meas tran q_end find v(q3) at=14.625n
  meas tran d_edge when v(d3)=0.54 cross=2
  echo "zurin window edge register=3 cycle=2 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err4) from=9.625n to=14.625n
  meas tran q_end find v(q4) at=14.625n
  meas tran d_edge when v(d4)=0.54 cross=2
  echo "zurin window edge register=4 cycle=2 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err5) from=9.625n to=14.625n
  meas tran q_end find v(q5) at=14.625n
  meas tran d_edge when v(d5)=0.54 cross=2
  echo "zurin window edge register=5 cycle=2 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err6) from=9.625n to=14.625n
  meas tran q_end find v(q6) at=14.625n
  meas tran d_edge when v(d6)=0.54 cross=2
  echo "zurin window edge register=6 cycle=2 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err7) from=9.625n to=14.625n
  meas tran q_end find v(q7) at=14.625n
  meas tran d_edge when v(d7)=0.54 cross=2
  echo "zurin window edge register=7 cycle=2 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran clk_rise when v(clk)=0.54 rise=4
  meas tran clk_fall when v(clk)=0.54 fall=4
  meas tran ctl_fall when v(ctl)=0.54 fall=4
  meas tran ctl_rise when v(ctl)=0.54 rise=4
  meas tran ckl_fall when v(ckl)=0.54 fall=4
  echo "zurin window clock cycle=3 clk_rise=$&clk_rise clk_fall=$&clk_fall ctl_fall=$&ctl_fall ctl_rise=$&ctl_rise ckl_fall=$&ckl_fall"
  meas tran err_peak max v(err0) from=14.625n to=19.625n
  meas tran q_end find v(q0) at=19.625n
  echo "zurin window edge register=0 cycle=3 err_peak=$&err_peak q_end=$&q_end"
  meas tran err_peak max v(err1) from=14.625n to=19.625n
  meas tran q_end find v(q1) at=19.625n
  echo "zurin window edge register=1 cycle=3 err_peak=$&err_peak q_end=$&q_end"
  meas tran err_peak max v(err2) from=14.625n to=19.625n
  meas tran q_end find v(q2) at=19.625n
  meas tran d_edge when v(d2)=0.54 cross=3
  echo "zurin window edge register=2 cycle=3 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err3) from=14.625n to=19.625n
  meas tran q_end find v(q3) at=19.625n
  echo "zurin window edge register=3 cycle=3 err_peak=$&err_peak q_end=$&q_end"
  meas tran err_peak max v(err4) from=14.625n to=19.625n
  meas tran q_end find v(q4) at=19.625n
  echo "zurin window edge register=4 cycle=3 err_peak=$&err_peak q_end=$&q_end"
  meas tran err_peak max v(err5) from=14.625n to=19.625n
  meas tran q_end find v(q5) at=19.625n
  echo "zurin window edge register=5 cycle=3 err_peak=$&err_peak q_end=$&q_end"
  meas tran err_peak max v(err6) from=14.625n to=19.625n
  meas tran q_end find v(q6) at=19.625n
  meas tran d_edge when v(d6)=0.54 cross=3
  echo "zurin window edge register=6 cycle=3 err_peak=$&err_peak q_end=$&q_end d_edge=$&d_edge"
  meas tran err_peak max v(err7) from=14.625n to=19.625n
  meas tran q_end find v(q7) at=19.625n
  echo "zurin window edge register=7 cycle=3 err_peak=$&err_peak q_end=$&q_end"
  meas tran err_peak max v(err4) from=4.625n to=9.625n
  if err_peak > 0.972
    meas tran d_edge when v(d4)=0.54 cross=1
    meas tran err_rise when v(err4)=0.54 rise=1 from=$&d_edge
    meas tran ctl_rise when v(ctl)=0.54 rise=1 from=$&d_edge
    let later = ctl_rise
    if err_rise > ctl_rise
      let later = err_rise
    end
    meas tran err_fall when v(err4)=0.54 fall=1 from=$&later
    echo "zurin window delay cycle=1 d_edge=$&d_edge err_rise=$&err_rise ctl_rise=$&ctl_rise err_fall=$&err_fall"
  end
  meas tran err_peak max v(err4) from=9.625n to=14.625n
  if err_peak > 0.972
    meas tran d_edge when v(d4)=0.54 cross=2
    meas tran err_rise when v(err4)=0.54 rise=1 from=$&d_edge
    meas tran ctl_rise when v(ctl)=0.54 rise=1 from=$&d_edge
    let later = ctl_rise
    if err_rise > ctl_rise
      let later = err_rise
    end
    meas tran err_fall when v(err4)=0.54 fall=1 from=$&later
    echo "zurin window delay cycle=2 d_edge=$&d_edge err_rise=$&err_rise ctl_rise=$&ctl_rise err_fall=$&err_fall"
  end
  destroy all
  set low0 = 3.250000000e-10
  set high0 = 1.325000000e-09
  set low1 = 3.250000000e-10
  set high1 = 1.325000000e-09
  set low2 = 1.525000000e-09
  set high2 = 2.675000000e-09
  set low3 = 1.525000000e-09
  set high3 = 2.675000000e-09
  set low4 = 3.250000000e-10
  set high4 = 1.325000000e-09
  set low5 = 3.250000000e-10
  set high5 = 1.325000000e-09
  set low6 = 1.525000000e-09
  set high6 = 2.675000000e-09
  set low7 = 1.525000000e-09
  set high7 = 2.675000000e-09
  let edge_start = $low0 - 2.5e-11
  let edge_end = $low0 + 2.5e-11
  alter @vd0[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.08 ]
  let edge_start = $low1 - 2.5e-11
  let edge_end = $low1 + 2.5e-11
  alter @vd1[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.08 ]
  let edge_start = $low2 - 2.5e-11
  let edge_end = $low2 + 2.5e-11
  alter @vd2[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.08 ]
  let edge_start = $low3 - 2.5e-11
  let edge_end = $low3 + 2.5e-11
  alter @vd3[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.08 ]
  let edge_start = $low4 - 2.5e-11
  let edge_end = $low4 + 2.5e-11
  alter @vd4[pwl] = [ 0 1.08 $&edge_start 1.08 $&edge_end 0 ]
  let edge_start = $low5 - 2.5e-11
  let edge_end = $low5 + 2.5e-11
  alter @vd5[pwl] = [ 0 1.08 $&edge_start 1.08 $&edge_end 0 ]
  let edge_start = $low6 - 2.5e-11
  let edge_end = $low6 + 2.5e-11
  alter @vd6[pwl] = [ 0 1.08 $&edge_start 1.08 $&edge_end 0 ]
  let edge_start = $low7 - 2.5e-11
  let edge_end = $low7 + 2.5e-11
  alter @vd7[pwl] = [ 0 1.08 $&edge_start 1.08 $&edge_end 0 ]
  tran 0.01n 3.425n 0 0.02n
  meas tran clk_rise when v(clk)=0.54 rise=1
  echo "zurin window search_clock step=low clk_rise=$&clk_rise"
  meas tran d_edge when v(d0)=0.54 cross=1
  meas tran err_peak0 max v(err0) from=$&d_edge to=3.425n
  echo "zurin window search step=low register=0 moment=$low0 d_edge=$&d_edge err_peak=$&err_peak0"
  meas tran d_edge when v(d1)=0.54 cross=1
  meas tran err_peak1 max v(err1) from=$&d_edge to=3.425n
  echo "zurin window search step=low register=1 moment=$low1 d_edge=$&d_edge err_peak=$&err_peak1"
  meas tran d_edge when v(d2)=0.54 cross=1
  meas tran err_peak2 max v(err2) from=$&d_edge to=3.425n
  echo "zurin window search step=low register=2 moment=$low2 d_edge=$&d_edge err_peak=$&err_peak2"
  meas tran d_edge when v(d3)=0.54 cross=1
  meas tran err_peak3 max v(err3) from=$&d_edge to=3.425n
  echo "zurin window search step=low register=3 moment=$low3 d_edge=$&d_edge err_peak=$&err_peak3"
  meas tran d_edge when v(d4)=0.54 cross=1
  meas tran err_peak4 max v(err4) from=$&d_edge to=3.425n
  echo "zurin window search step=low register=4 moment=$low4 d_edge=$&d_edge err_peak=$&err_peak4"
  meas tran d_edge when v(d5)=0.54 cross=1
  meas tran err_peak5 max v(err5) from=$&d_edge to=3.425n
  echo "zurin window search step=low register=5 moment=$low5 d_edge=$&d_edge err_peak=$&err_peak5"
  meas tran d_edge when v(d6)=0.54 cross=1
  meas tran err_peak6 max v(err6) from=$&d_edge to=3.425n
  echo "zurin window search step=low register=6 moment=$low6 d_edge=$&d_edge err_peak=$&err_peak6"
  meas tran d_edge when v(d7)=0.54 cross=1
  meas tran err_peak7 max v(err7) from=$&d_edge to=3.425n
  echo "zurin window search step=low register=7 moment=$low7 d_edge=$&d_edge err_peak=$&err_peak7"
  destroy all
  let edge_start = $high0 - 2.5e-11
  let edge_end = $high0 + 2.5e-11
  alter @vd0[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.08 ]
  let edge_start = $high1 - 2.5e-11
  let edge_end = $high1 + 2.5e-11
  alter @vd1[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.08 ]
  let edge_start = $high2 - 2.5e-11
  let edge_end = $high2 + 2.5e-11
  alter @vd2[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.08 ]
  let edge_start = $high3 - 2.5e-11
  let edge_end = $high3 + 2.5e-11
  alter @vd3[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.08 ]
  let edge_start = $high4 - 2.5e-11
  let edge_end = $high4 + 2.5e-11
  alter @vd4[pwl] = [ 0 1.08 $&edge_start 1.08 $&edge_end 0 ]
  let edge_start = $high5 - 2.5e-11
  let edge_end = $high5 + 2.5e-11
  alter @vd5[pwl] = [ 0 1.08 $&edge_start 1.08 $&edge_end 0 ]
  let edge_start = $high6 - 2.5e-11
  let edge_end = $high6 + 2.5e-11
  alter @vd6[pwl] = [ 0 1.08 $&edge_start 1.08 $&edge_end 0 ]
  let edge_start = $high7 - 2.5e-11
  let edge_end = $high7 + 2.5e-11
  alter @vd7[pwl] = [ 0 1.08 $&edge_start 1.08 $&edge_end 0 ]
  tran 0.01n 3.425n 0 0.02n
  meas tran clk_rise when v(clk)=0.54 rise=1
  echo "zurin window search_clock step=high clk_rise=$&clk_rise"
  meas tran d_edge when v(d0)=0.54 cross=1
  meas tran err_peak0 max v(err0) from=$&d_edge to=3.425n
  echo "zurin window search step=high register=0 moment=$high0 d_edge=$&d_edge err_peak=$&err_peak0"
  meas tran d_edge when v(d1)=0.54 cross=1
  meas tran err_peak1 max v(err1) from=$&d_edge to=3.425n
  echo "zurin window search step=high register=1 moment=$high1 d_edge=$&d_edge err_peak=$&err_peak1"
  meas tran d_edge when v(d2)=0.54 cross=1
  meas tran err_peak2 max v(err2) from=$&d_edge to=3.425n
  echo "zurin window search step=high register=2 moment=$high2 d_edge=$&d_edge err_peak=$&err_peak2"
  meas tran d_edge when v(d3)=0.54 cross=1
  meas tran err_peak3 max v(err3) from=$&d_edge to=3.425n
  echo "zurin window search step=high register=3 moment=$high3 d_edge=$&d_edge err_peak=$&err_peak3"
  meas tran d_edge when v(d4)=0.54 cross=1
  meas tran err_peak4 max v(err4) from=$&d_edge to=3.425n
  echo "zurin window search step=high register=4 moment=$high4 d_edge=$&d_edge err_peak=$&err_peak4"
  meas tran d_edge when v(d5)=0.54 cross=1
  meas tran err_peak5 max v(err5) from=$&d_edge to=3.425n
  echo "zurin window search step=high register=5 moment=$high5 d_edge=$&d_edge err_peak=$&err_peak5"
  meas tran d_edge when v(d6)=0.54 cross=1
  meas tran err_peak6 max v(err6) from=$&d_edge to=3.425n
  echo "zurin window search step=high register=6 moment=$high6 d_edge=$&d_edge err_peak=$&err_peak6"
  meas tran d_edge when v(d7)=0.54 cross=1
  meas tran err_peak7 max v(err7) from=$&d_edge to=3.425n
  echo "zurin window search step=high register=7 moment=$high7 d_edge=$&d_edge err_peak=$&err_peak7"
  destroy all
  repeat 9
    let next = ($low0 + $high0) / 2
    set moment0 = "$&next"
    let next = ($low1 + $high1) / 2
    set moment1 = "$&next"
    let next = ($low2 + $high2) / 2
    set moment2 = "$&next"
    let next = ($low3 + $high3) / 2
    set moment3 = "$&next"
    let next = ($low4 + $high4) / 2
    set moment4 = "$&next"
    let next = ($low5 + $high5) / 2
    set moment5 = "$&next"
    let next = ($low6 + $high6) / 2
    set moment6 = "$&next"
    let next = ($low7 + $high7) / 2
    set moment7 = "$&next"
    let edge_start = $moment0 - 2.5e-11
    let edge_end = $moment0 + 2.5e-11
    alter @vd0[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.08 ]
    let edge_start = $moment1 - 2.5e-11
    let edge_end = $moment1 + 2.5e-11
    alter @vd1[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.08 ]
    let edge_start = $moment2 - 2.5e-11
    let edge_end = $moment2 + 2.5e-11
    alter @vd2[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.08 ]
    let edge_start = $moment3 - 2.5e-11
    let edge_end = $moment3 + 2.5e-11
    alter @vd3[pwl] = [ 0 0 $&edge_start 0 $&edge_end 1.08 ]
    let edge_start = $moment4 - 2.5e-11
    let edge_end = $moment4 + 2.5e-11
    alter @vd4[pwl] = [ 0 1.08 $&edge_start 1.08 $&edge_end 0 ]
    let edge_start = $moment5 - 2.5e-11
    let edge_end = $moment5 + 2.5e-11
    alter @vd5[pwl] = [ 0 1.08 $&edge_start 1.08 $&edge_end 0 ]
    let edge_start = $moment6 - 2.5e-11
    let edge_end = $moment6 + 2.5e-11
    alter @vd6[pwl] = [ 0 1.08 $&edge_start 1.08 $&edge_end 0 ]
    let edge_start = $moment7 - 2.5e-11
    let edge_end = $moment7 + 2.5e-11
    alter @vd7[pwl] = [ 0 1.08 $&edge_start 1.08 $&edge_end 0 ]
    tran 0.01n 3.425n 0 0.02n
    meas tran clk_rise when v(clk)=0.54 rise=1
    echo "zurin window search_clock step=bisect clk_rise=$&clk_rise"
    meas tran d_edge when v(d0)=0.54 cross=1
    meas tran err_peak0 max v(err0) from=$&d_edge to=3.425n
    echo "zurin window search step=bisect register=0 moment=$moment0 d_edge=$&d_edge err_peak=$&err_peak0"
    meas tran d_edge when v(d1)=0.54 cross=1
    meas tran err_peak1 max v(err1) from=$&d_edge to=3.425n
    echo "zurin window search step=bisect register=1 moment=$moment1 d_edge=$&d_edge err_peak=$&err_peak1"
    meas tran d_edge when v(d2)=0.54 cross=1
    meas tran err_peak2 max v(err2) from=$&d_edge to=3.425n
    echo "zurin window search step=bisect register=2 moment=$moment2 d_edge=$&d_edge err_peak=$&err_peak2"
    meas tran d_edge when v(d3)=0.54 cross=1
    meas tran err_peak3 max v(err3) from=$&d_edge to=3.425n
    echo "zurin window search step=bisect register=3 moment=$moment3 d_edge=$&d_edge err_peak=$&err_peak3"
    meas tran d_edge when v(d4)=0.54 cross=1
    meas tran err_peak4 max v(err4) from=$&d_edge to=3.425n
    echo "zurin window search step=bisect register=4 moment=$moment4 d_edge=$&d_edge err_peak=$&err_peak4"
    meas tran d_edge when v(d5)=0.54 cross=1
    meas tran err_peak5 max v(err5) from=$&d_edge to=3.425n
    echo "zurin window search step=bisect register=5 moment=$moment5 d_edge=$&d_edge err_peak=$&err_peak5"
    meas tran d_edge when v(d6)=0.54 cross=1
    meas tran err_peak6 max v(err6) from=$&d_edge to=3.425n
    echo "zurin window search step=bisect register=6 moment=$moment6 d_edge=$&d_edge err_peak=$&err_peak6"
    meas tran d_edge when v(d7)=0.54 cross=1
    meas tran err_peak7 max v(err7) from=$&d_edge to=3.425n
    echo "zurin window search step=bisect register=7 moment=$moment7 d_edge=$&d_edge err_peak=$&err_peak7"
    if err_peak0 > 0.108
      set high0 = "$moment0"
    else
      set low0 = "$moment0"
    end
    if err_peak1 > 0.972
      set high1 = "$moment1"
    else
      set low1 = "$moment1"
    end
    if err_peak2 > 0.108
      set low2 = "$moment2"
    else
      set high2 = "$moment2"
    end
    if err_peak3 > 0.972
      set low3 = "$moment3"
    else
      set high3 = "$moment3"
    end
    if err_peak4 > 0.108
      set high4 = "$moment4"
    else
      set low4 = "$moment4"
    end
    if err_peak5 > 0.972
      set high5 = "$moment5"
    else
      set low5 = "$moment5"
    end
    if err_peak6 > 0.108
      set low6 = "$moment6"
    else
      set high6 = "$moment6"
    end
    if err_peak7 > 0.972
      set low7 = "$moment7"
    else
      set high7 = "$moment7"
    end
    destroy all
  end
  alter @vclk[pulse] = [ 0 1.08 0.2n 0.05n 0.05n 999.95n 2000.85n ]
  alter @vd0[pwl] = [ 0 0 1 0 ]
  alter @vd1[pwl] = [ 0 0 1 0 ]
  alter @vd2[pwl] = [ 0 0 1 0 ]
  alter @vd3[pwl] = [ 0 0 1 0 ]
  alter @vd4[pwl] = [ 0 1.08 1 1.08 ]
  alter @vd5[pwl] = [ 0 1.08 1 1.08 ]
  alter @vd6[pwl] = [ 0 1.08 1 1.08 ]
  alter @vd7[pwl] = [ 0 1.08 1 1.08 ]
  tran 0.01n 1000.43n 0 2n
  meas tran clk_rise when v(clk)=0.54 rise=1
  meas tran clk_fall when v(clk)=0.54 fall=1
  echo "zurin window long_clock clk_rise=$&clk_rise clk_fall=$&clk_fall"
  meas tran err_peak max v(err0) from=$&clk_rise to=$&clk_fall
  echo "zurin window long register=0 err_peak=$&err_peak"
  meas tran err_peak max v(err1) from=$&clk_rise to=$&clk_fall
  echo "zurin window long register=1 err_peak=$&err_peak"
  meas tran err_peak max v(err2) from=$&clk_rise to=$&clk_fall
  echo "zurin window long register=2 err_peak=$&err_peak"
  meas tran err_peak max v(err3) from=$&clk_rise to=$&clk_fall
  echo "zurin window long register=3 err_peak=$&err_peak"
  meas tran err_peak max v(err4) from=$&clk_rise to=$&clk_fall
  echo "zurin window long register=4 err_peak=$&err_peak"
  meas tran err_peak max v(err5) from=$&clk_rise to=$&clk_fall
  echo "zurin window long register=5 err_peak=$&err_peak"
  meas tran err_peak max v(err6) from=$&clk_rise to=$&clk_fall
  echo "zurin window long register=6 err_peak=$&err_peak"
  meas tran err_peak max v(err7) from=$&clk_rise to=$&clk_fall
  echo "zurin window long register=7 err_peak=$&err_peak"
  destroy all
end
if known = 0
  echo "zurin window corner name=none supply=$&supply"
end
quit
.endc
.end
