* supply.sp    meerkat_iref supply current at the worst trim code
* ------------------------------------------------------------------------------
* One operating point per code. The supply current includes the output branch.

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

* start-up node at code 31, where I2 is least and MSD holds su the least
let code = 31
.include $ROOT/benches/common/set_code.ctl
op
let su_hold_v = v(x1.su)

echo "idd_max_ua = $&idd_max_ua"
echo "idd_worst_code = $&idd_worst_code"
echo "su_hold_v = $&su_hold_v"
.endc

.end
