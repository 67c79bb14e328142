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
let supply = @vdd[dc]
.include $ROOT/benches/common/trimmed_tc.ctl

echo "tc_box_ppm = $&tc_box_ppm"
echo "trim_code = $&trim_code"
echo "trim_clamped = $&trim_clamped"
echo "iout_27_ua = $&iout_27_ua"
echo "iout_min_ua = $&iout_min_ua"
echo "iout_max_ua = $&iout_max_ua"
.endc

.end
