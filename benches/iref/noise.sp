* noise.sp    meerkat_iref output current noise after trim
* ------------------------------------------------------------------------------
* The part is calibrated at the corner's vdd from its output at the nominal
* code, then held at its code for noise analyses of the output current into
* vout, from 0.5 to 500 Hz and at 1 Hz and 100 Hz.

X1 vdd vss iout t4 t3 t2 t1 t0 meerkat_iref

Vdd  vdd  0  dc {vdd} ac 1
Vss  vss  0  0
Vout iout 0  {vout}
Vt4  t4   0  0
Vt3  t3   0  0
Vt2  t2   0  0
Vt1  t1   0  0
Vt0  t0   0  0

* current sense
* ngspice takes the output of a noise analysis as a voltage, so Hsense gives
* v(sense) = i(vout) through a transresistance of 1 ohm. The AC value of Vdd
* serves only as the input source that the noise command needs.
Hsense sense 0 Vout 1

{{nodeset}}
* Tolerances as in trim.sp, so the measurement at the nominal code matches
* the trim law.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
.include $ROOT/build/{{kit}}/iref/trim_law.ctl
let supply = @vdd[dc]
.include $ROOT/benches/common/noise.ctl

* contribution list for the datasheet
* One line "name = value" per vector, A^2 for onoise and V^2 for inoise.
* wrdata would run the names together, as some of them hold spaces.
print all > noise_contributions.txt

echo "in_rms_pa = $&in_rms_pa"
echo "spot_1hz_pa = $&spot_1hz_pa"
echo "spot_100hz_pa = $&spot_100hz_pa"
echo "iout_ua = $&noise_iout_ua"
echo "trim_code = $&trim_code"
echo "trim_clamped = $&trim_clamped"
.endc

.end
