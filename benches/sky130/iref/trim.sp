* trim.sp    meerkat_iref output at every trim code
* ------------------------------------------------------------------------------
* The output is held at the corner vout. Each code is one operating point; the list
* goes to trim_sweep.txt, from which meerkat_bias.bench picks the code.

X1 vdd vss iout t4 t3 t2 t1 t0 meerkat_iref

Vdd  vdd  0  {vdd}
Vss  vss  0  0
Vout iout 0  {vout}
Vt4  t4   0  0
Vt3  t3   0  0
Vt2  t2   0  0
Vt1  t1   0  0
Vt0  t0   0  0

.nodeset v(x1.bma)=0.7 v(x1.bmb)=0.82 v(x1.la)=0.54 v(x1.lb)=0.1 v(x1.lc)=0.51
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
let supply = @vdd[dc]
echo "* code iout_ua" > trim_sweep.txt

let code = 0
while code < 32
  alter Vt0 dc = supply * (code - 2 * floor(code / 2))
  alter Vt1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter Vt2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter Vt3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter Vt4 dc = supply * floor(code / 16)
  op
  let iout_ua = i(vout) * 1e6
  echo "$&code $&iout_ua" >> trim_sweep.txt
  let code = code + 1
end
.endc

.end
