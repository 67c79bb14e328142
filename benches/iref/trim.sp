* trim.sp    meerkat_iref output at every trim code
* ------------------------------------------------------------------------------
* One operating point per code. The outputs go to trim_sweep.txt, where
* meerkat_bias.bench finds the calibrated code.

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
* Adjacent trim codes differ by 1% to 2%, and the default reltol of 1e-3
* moved single codes by 0.15%, so the tolerances are tightened.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
let supply = @vdd[dc]
.include $ROOT/benches/common/sweep_codes.ctl

* sweep file
echo "* code iout_ua" > trim_sweep.txt
let code = 0
while code < 32
  let iout_ua = iout_codes_ua[code]
  echo "$&code $&iout_ua" >> trim_sweep.txt
  let code = code + 1
end
.endc

.end
