* loop.sp    meerkat_iref translinear loop bias at codes 0, 12 and 31
* ------------------------------------------------------------------------------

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
* Tolerances as in trim.sp, so both benches solve the same operating points.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
let supply = @vdd[dc]
let vgs_sum_max = 0
let source_min = supply
let gate_max = 0

* codes 0, 12 and 31 cover the loop currents of the trim range
foreach loop_code 0 12 31
  let code = $loop_code
.include $ROOT/benches/common/set_code.ctl
  op
  let vgs_sum = v(x1.la) + v(x1.lc) - v(x1.lb)
  if vgs_sum > vgs_sum_max
    let vgs_sum_max = vgs_sum
  end
  if v(x1.lb) < source_min
    let source_min = v(x1.lb)
  end
  if v(x1.la) > gate_max
    let gate_max = v(x1.la)
  end
  if v(x1.lc) > gate_max
    let gate_max = v(x1.lc)
  end
end

echo "vgs_sum_max_v = $&vgs_sum_max"
echo "source_min_v = $&source_min"
echo "gate_max_v = $&gate_max"
.endc

.end
