* mc.sp    meerkat_mirrors output ratios at mid compliance, one mismatch sample
* ------------------------------------------------------------------------------
* signoff runs this deck once per sample. An ideal 1 uA feeds the input, and
* every output rests at the middle of its compliance range.

X1 vdd vss iin tail load_a load_b meerkat_mirrors

Vdd   vdd     0    {vdd}
Vss   vss     0    0
Iin   0       iin  1u
Vtail tail    0    {(vtail_lo + vtail_hi) / 2}
Vla   load_a  0    {(vload_lo + vload_hi) / 2}
Vlb   load_b  0    {(vload_lo + vload_hi) / 2}

* tolerances and the start of each operating point as in dc.sp
.options reltol=1e-7 abstol=1e-15 vntol=1e-9 noopiter

.control
set num_threads=1
let input_ua = @iin[dc] * 1e6
op
let tail_err_pct   = (i(vtail) * 1e6 / (4 * input_ua) - 1) * 100
let load_err_pct   = (-i(vla) * 1e6 / (2 * input_ua) - 1) * 100
let load_b_err_pct = (-i(vlb) * 1e6 / (2 * input_ua) - 1) * 100

echo "tail_err_pct = $&tail_err_pct"
echo "load_err_pct = $&load_err_pct"
echo "load_b_err_pct = $&load_b_err_pct"
.endc

.end
