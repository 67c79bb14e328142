* mc.sp    meerkat_iref trimmed output, one mismatch sample
* ------------------------------------------------------------------------------
* signoff runs this deck once per sample. Each sample is calibrated from its
* own output at the nominal code, as a part on the tester would be.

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
let supply            = @vdd[dc]
let trim_measured_ua  = 0
let err_untrimmed_pct = 0
let err_trimmed_pct   = 0

* untrimmed output
let code = trim_nominal
.include $ROOT/benches/common/set_code.ctl
op
let trim_measured_ua  = i(vout) * 1e6
let err_untrimmed_pct = (trim_measured_ua / trim_target_ua - 1) * 100

* calibration
.include $ROOT/benches/common/calibrate.ctl

* trimmed output
let code = trim_code
.include $ROOT/benches/common/set_code.ctl
op
let err_trimmed_pct = (i(vout) * 1e6 / trim_target_ua - 1) * 100

echo "err_untrimmed_pct = $&err_untrimmed_pct"
echo "err_trimmed_pct = $&err_trimmed_pct"
echo "trim_code = $&trim_code"
echo "trim_clamped = $&trim_clamped"
.endc

.end
