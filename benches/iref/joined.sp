* joined.sp    meerkat_iref driving meerkat_mirrors, trimmed outputs over temperature
* ------------------------------------------------------------------------------
* The reference's output feeds the bank's input, and the bank's outputs rest
* at mid compliance. The pair is calibrated at the corner's 27 C from the tail
* current over its ratio of 4 at the nominal code, then swept from 0 C to
* 100 C at the code it was given.

X1 vdd vss iin t4 t3 t2 t1 t0 meerkat_iref
X2 vdd vss iin tail load_a load_b meerkat_mirrors

Vdd   vdd    0  {vdd}
Vss   vss    0  0
Vtail tail   0  {(vtail_lo + vtail_hi) / 2}
Vla   load_a 0  {(vload_lo + vload_hi) / 2}
Vlb   load_b 0  {(vload_lo + vload_hi) / 2}
Vt4   t4     0  0
Vt3   t3     0  0
Vt2   t2     0  0
Vt1   t1     0  0
Vt0   t0     0  0

{{nodeset}}
* Tolerances as in trim.sp, so the measurement at the nominal code matches
* the trim law.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
.include $ROOT/build/{{kit}}/iref/trim_law.ctl
let supply = @vdd[dc]

* outputs in the constants plot
set joined_plot = $curplot
setplot const
let tail_27_ua   = 0
let load_a_27_ua = 0
let load_b_27_ua = 0
let tail_tc_ppm   = 0
let load_a_tc_ppm = 0
let load_b_tc_ppm = 0
let vin_min_v     = 0
let vin_max_v     = 0
setplot $joined_plot

* untrimmed tail over its ratio
let code = trim_nominal
.include $ROOT/benches/common/set_code.ctl
op
let trim_measured_ua = i(vtail) * 1e6 / 4
.include $ROOT/benches/common/calibrate.ctl

* trimmed outputs at 27 C
let code = trim_code
.include $ROOT/benches/common/set_code.ctl
op
let tail_27_ua   = i(vtail) * 1e6
let load_a_27_ua = -i(vla) * 1e6
let load_b_27_ua = -i(vlb) * 1e6

* temperature sweep, box TC of each output against its own 27 C value
dc temp 0 100 10
let tail_ua   = i(vtail) * 1e6
let load_a_ua = -i(vla) * 1e6
let load_b_ua = -i(vlb) * 1e6
let tail_tc_ppm   = (vecmax(tail_ua) - vecmin(tail_ua)) / (tail_27_ua * 100) * 1e6
let load_a_tc_ppm = (vecmax(load_a_ua) - vecmin(load_a_ua)) / (load_a_27_ua * 100) * 1e6
let load_b_tc_ppm = (vecmax(load_b_ua) - vecmin(load_b_ua)) / (load_b_27_ua * 100) * 1e6
let vin_min_v = vecmin(v(iin))
let vin_max_v = vecmax(v(iin))

echo "trim_code = $&trim_code"
echo "trim_clamped = $&trim_clamped"
echo "tail_27_ua = $&tail_27_ua"
echo "load_a_27_ua = $&load_a_27_ua"
echo "load_b_27_ua = $&load_b_27_ua"
echo "tail_tc_ppm = $&tail_tc_ppm"
echo "load_a_tc_ppm = $&load_a_tc_ppm"
echo "load_b_tc_ppm = $&load_b_tc_ppm"
echo "vin_min_v = $&vin_min_v"
echo "vin_max_v = $&vin_max_v"
.endc

.end
