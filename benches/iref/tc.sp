* tc.sp    meerkat_iref box temperature coefficient after trim
* ------------------------------------------------------------------------------
* The part is calibrated at the corner's 27 C from its output at the nominal
* code, then swept from 0 C to 100 C at the code it was given.

X1 vdd vss iout t4 t3 t2 t1 t0 meerkat_iref

Vdd  vdd  0  {vdd}
Vss  vss  0  0
Vout iout 0  {vout}
Vt4  t4   0  0
Vt3  t3   0  0
Vt2  t2   0  0
Vt1  t1   0  0
Vt0  t0   0  0

{{nodeset}}
* Tolerances as in trim.sp, so the measurement at the nominal code matches
* the trim law.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
.include $ROOT/build/{{kit}}/iref/trim_law.ctl
let supply           = @vdd[dc]
let trim_measured_ua = 0
let iout_27_ua       = 0
let iout_min_ua      = 0
let iout_max_ua      = 0
let tc_box_ppm       = 0

* untrimmed output at 27 C
let code = trim_nominal
alter Vt0 dc = supply * (code - 2 * floor(code / 2))
alter Vt1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
alter Vt2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
alter Vt3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
alter Vt4 dc = supply * floor(code / 16)
op
let trim_measured_ua = i(vout) * 1e6

* calibration
.include $ROOT/benches/common/calibrate.ctl

* trimmed output at 27 C
let code = trim_code
alter Vt0 dc = supply * (code - 2 * floor(code / 2))
alter Vt1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
alter Vt2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
alter Vt3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
alter Vt4 dc = supply * floor(code / 16)
op
let iout_27_ua = i(vout) * 1e6

* temperature sweep
dc temp 0 100 10
let iout_ua     = i(vout) * 1e6
let iout_min_ua = vecmin(iout_ua)
let iout_max_ua = vecmax(iout_ua)
let tc_box_ppm  = (iout_max_ua - iout_min_ua) / (iout_27_ua * 100) * 1e6

echo "tc_box_ppm = $&tc_box_ppm"
echo "trim_code = $&trim_code"
echo "trim_clamped = $&trim_clamped"
echo "iout_27_ua = $&iout_27_ua"
echo "iout_min_ua = $&iout_min_ua"
echo "iout_max_ua = $&iout_max_ua"
.endc

.end
