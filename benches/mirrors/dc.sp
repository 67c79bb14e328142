* dc.sp    meerkat_mirrors output ratios and output resistance over compliance
* ------------------------------------------------------------------------------
* An ideal 1 uA feeds the input. Each output in turn is swept over its
* compliance range while the others rest at mid range. Errors are against
* the ratio times the input current: tail 4, load_a and load_b 2.

X1 vdd vss iin tail load_a load_b meerkat_mirrors

Vdd   vdd     0    {vdd}
Vss   vss     0    0
Iin   0       iin  1u
Vtail tail    0    {(vtail_lo + vtail_hi) / 2}
Vla   load_a  0    {(vload_lo + vload_hi) / 2}
Vlb   load_b  0    {(vload_lo + vload_hi) / 2}

* range ends, read by the control block
Vtlo  tail_lo 0    {vtail_lo}
Vthi  tail_hi 0    {vtail_hi}
Vllo  load_lo 0    {vload_lo}
Vlhi  load_hi 0    {vload_hi}

* The default reltol would let each output move by about 0.1%, a twentieth
* of the error limit, so the tolerances are tightened. Every operating point
* goes straight to gmin stepping (noopiter), because on SG13G2 a first
* Newton pass from the node sets drives the rppd units' inner nodes past the
* model's vmax and leaves the matrix singular.
.options reltol=1e-7 abstol=1e-15 vntol=1e-9 noopiter

.control
set num_threads=1

* results in the constants plot
* Made in an analysis plot, a vector would be lost at the next analysis.
setplot const
let input_ua       = @iin[dc] * 1e6
let sweep_steps    = 50
let sweep_lo       = 0
let sweep_hi       = 0
let sweep_rest     = 0
let sweep_sign     = 0
let sweep_ideal_ua = 0

let vin_v         = 0
let idd_ua        = 0
let idd_bias_ua   = 0
let err_min_pct   = 0
let err_max_pct   = 0
let rout_min_mohm = 0
let worst         = vector(3)

let tail_err_min_pct     = 0
let tail_err_max_pct     = 0
let tail_rout_min_mohm   = 0
let load_a_err_min_pct   = 0
let load_a_err_max_pct   = 0
let load_a_rout_min_mohm = 0
let load_b_err_min_pct   = 0
let load_b_err_max_pct   = 0
let load_b_rout_min_mohm = 0

* supply and input at mid range
op
let vin_v       = v(iin)
let idd_ua      = -i(vdd) * 1e6
let idd_bias_ua = idd_ua - i(vtail) * 1e6

* tail
set sweep_source = vtail
let sweep_lo       = @vtlo[dc]
let sweep_hi       = @vthi[dc]
let sweep_rest     = (sweep_lo + sweep_hi) / 2
let sweep_sign     = 1
let sweep_ideal_ua = 4 * input_ua
.include $ROOT/benches/mirrors/sweep_output.ctl
let tail_err_min_pct   = sweep_err_min_pct
let tail_err_max_pct   = sweep_err_max_pct
let tail_rout_min_mohm = sweep_rout_min_mohm

* first load
set sweep_source = vla
let sweep_lo       = @vllo[dc]
let sweep_hi       = @vlhi[dc]
let sweep_rest     = (sweep_lo + sweep_hi) / 2
let sweep_sign     = -1
let sweep_ideal_ua = 2 * input_ua
.include $ROOT/benches/mirrors/sweep_output.ctl
let load_a_err_min_pct   = sweep_err_min_pct
let load_a_err_max_pct   = sweep_err_max_pct
let load_a_rout_min_mohm = sweep_rout_min_mohm

* second load, range and sign as the first
set sweep_source = vlb
.include $ROOT/benches/mirrors/sweep_output.ctl
let load_b_err_min_pct   = sweep_err_min_pct
let load_b_err_max_pct   = sweep_err_max_pct
let load_b_rout_min_mohm = sweep_rout_min_mohm

* worst over the three outputs
let worst[0] = tail_err_min_pct
let worst[1] = load_a_err_min_pct
let worst[2] = load_b_err_min_pct
let err_min_pct = vecmin(worst)
let worst[0] = tail_err_max_pct
let worst[1] = load_a_err_max_pct
let worst[2] = load_b_err_max_pct
let err_max_pct = vecmax(worst)
let worst[0] = tail_rout_min_mohm
let worst[1] = load_a_rout_min_mohm
let worst[2] = load_b_rout_min_mohm
let rout_min_mohm = vecmin(worst)

echo "err_min_pct = $&err_min_pct"
echo "err_max_pct = $&err_max_pct"
echo "rout_min_mohm = $&rout_min_mohm"
echo "vin_v = $&vin_v"
echo "idd_ua = $&idd_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "tail_err_min_pct = $&tail_err_min_pct"
echo "tail_err_max_pct = $&tail_err_max_pct"
echo "tail_rout_min_mohm = $&tail_rout_min_mohm"
echo "load_a_err_min_pct = $&load_a_err_min_pct"
echo "load_a_err_max_pct = $&load_a_err_max_pct"
echo "load_a_rout_min_mohm = $&load_a_rout_min_mohm"
echo "load_b_err_min_pct = $&load_b_err_min_pct"
echo "load_b_err_max_pct = $&load_b_err_max_pct"
echo "load_b_rout_min_mohm = $&load_b_rout_min_mohm"
.endc

.end
