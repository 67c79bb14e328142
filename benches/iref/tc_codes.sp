* tc_codes.sp    meerkat_iref box temperature coefficient at every trim code
* ------------------------------------------------------------------------------
* Each code is swept from 0 C to 100 C and its box TC taken against its own
* output at 27 C. The calibration at the nominal code is printed beside them,
* so the TC at the code that a part would be given can be read off.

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
* Tolerances as in tc.sp, so the TC at the calibrated code matches the tc bench.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
.include $ROOT/build/{{kit}}/iref/trim_law.ctl
let supply = @vdd[dc]
.include $ROOT/benches/common/tc_codes.ctl

* figures per code
* The braces end the vector name, so the code lands inside the figure's name.
let print_code = 0
while print_code < 32
  let tc_ppm  = tc_codes_ppm[print_code]
  let iout_ua = iout_27_codes_ua[print_code]
  if print_code < 10
    echo "tc_code_0{$&print_code}_ppm = $&tc_ppm"
    echo "iout_27_code_0{$&print_code}_ua = $&iout_ua"
  else
    echo "tc_code_{$&print_code}_ppm = $&tc_ppm"
    echo "iout_27_code_{$&print_code}_ua = $&iout_ua"
  end
  let print_code = print_code + 1
end

echo "trim_code = $&trim_code"
echo "trim_clamped = $&trim_clamped"
echo "tc_trimmed_ppm = $&tc_trimmed_ppm"
.endc

.end
