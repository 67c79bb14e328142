* toy_bank.spice    linear stand-in for meerkat_mirrors, for the bench tests
* ------------------------------------------------------------------------------
* Every output is an ideal current source beside a resistor, so its current,
* error and output resistance follow by hand. The test sets the toy_* values
* by .param. The two step sources add toy_step_hi above toy_step_hi_v and
* toy_step_lo below toy_step_lo_v to the first load's sink current.

.subckt meerkat_mirrors vdd vss iin tail load_a load_b

* input and supply
Rin  iin    vss  {toy_rin}
Rdd  vdd    vss  {toy_rdd}

* tail source
It   vdd    tail {toy_it}
Rt   tail   vss  {toy_rt}

* loads
Ia   load_a vss  {toy_ia}
Ra   load_a vss  {toy_ra}
Ib   load_b vss  {toy_ib}
Rb   load_b vss  {toy_rb}

* steps on the first load
Bhi  load_a vss  I = {toy_step_hi} * (V(load_a) > {toy_step_hi_v} ? 1 : 0)
Blo  load_a vss  I = {toy_step_lo} * (V(load_a) < {toy_step_lo_v} ? 1 : 0)

.ends
