* q4_m15_wide.sp    output against code and temperature, M15 widened alone
* ------------------------------------------------------------------------------
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @NETLIST@

X1  vdd 0 iout t4 t3 t2 t1 t0 meerkat_iref
Vdd  vdd  0 1.8
Vout iout 0 0.7
Vt4  t4   0 0
Vt3  t3   0 0
Vt2  t2   0 0
Vt1  t1   0 0
Vt0  t0   0 0

.control
set num_threads=1
let code = 0
while code < 32
  alter Vt0 dc = 1.8 * (code - 2 * floor(code / 2))
  alter Vt1 dc = 1.8 * (floor(code / 2) - 2 * floor(code / 4))
  alter Vt2 dc = 1.8 * (floor(code / 4) - 2 * floor(code / 8))
  alter Vt3 dc = 1.8 * (floor(code / 8) - 2 * floor(code / 16))
  alter Vt4 dc = 1.8 * floor(code / 16)
  foreach temp 0 27 50 100
    option temp=$temp
    op
    echo "point $&code $temp $&i(vout)"
  end
  let code = code + 1
end
.endc
.end
