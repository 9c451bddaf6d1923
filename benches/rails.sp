Supply current of the cells with no logic
.param vsupply={vdd}
Vtap vdd_tap 0 {vsupply}
Vfill1 vdd_fill1 0 {vsupply}
Vfill4 vdd_fill4 0 {vsupply}
xtap vdd_tap 0 zr_tap
xfill1 vdd_fill1 0 zr_fill_1
xfill4 vdd_fill4 0 zr_fill_4
.control
op
let tap_na = abs(i(Vtap)) * 1e9
let fill_1_na = abs(i(Vfill1)) * 1e9
let fill_4_na = abs(i(Vfill4)) * 1e9
echo "tap_na = $&tap_na"
echo "fill_1_na = $&fill_1_na"
echo "fill_4_na = $&fill_4_na"
.endc
.end
