v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim    output at every trim code, reach, step and one-point trim, SKY130} 0 -620 0 0 0.5 0.5 {}
T {One operating point per code. The trimmed output is the one at the code that the calibration picks.} 0 -570 0 0 0.3 0.3 {}
T {Writes iout_trimmed and iout_untrimmed (A), reach_low, reach_high and step_max (fractions), trim_code.} 0 -540 0 0 0.3 0.3 {}
C {meerkat_iref.sym} 560 -300 0 0 {name=x1}
C {lab_pin.sym} 560 -400 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 560 -200 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 680 -300 0 1 {name=l3 lab=iout}
C {lab_pin.sym} 440 -300 0 0 {name=l4 lab=t4,t3,t2,t1,t0}
C {vsource.sym} 0 -300 0 0 {name=Vdd value=CACE\{vdd\} savecurrent=false}
C {lab_pin.sym} 0 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l6 lab=0}
C {vsource.sym} 100 -300 0 0 {name=Vss value=0 savecurrent=false}
C {lab_pin.sym} 100 -330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 100 -270 0 0 {name=l8 lab=0}
C {vsource.sym} 200 -300 0 0 {name=Vout value=CACE\{vout\} savecurrent=false}
C {lab_pin.sym} 200 -330 0 0 {name=l9 lab=iout}
C {lab_pin.sym} 200 -270 0 0 {name=l10 lab=0}
C {vsource.sym} 0 -100 0 0 {name=Vt4 value=0 savecurrent=false}
C {lab_pin.sym} 0 -130 0 0 {name=l11 lab=t4}
C {lab_pin.sym} 0 -70 0 0 {name=l12 lab=0}
C {vsource.sym} 100 -100 0 0 {name=Vt3 value=0 savecurrent=false}
C {lab_pin.sym} 100 -130 0 0 {name=l13 lab=t3}
C {lab_pin.sym} 100 -70 0 0 {name=l14 lab=0}
C {vsource.sym} 200 -100 0 0 {name=Vt2 value=0 savecurrent=false}
C {lab_pin.sym} 200 -130 0 0 {name=l15 lab=t2}
C {lab_pin.sym} 200 -70 0 0 {name=l16 lab=0}
C {vsource.sym} 300 -100 0 0 {name=Vt1 value=0 savecurrent=false}
C {lab_pin.sym} 300 -130 0 0 {name=l17 lab=t1}
C {lab_pin.sym} 300 -70 0 0 {name=l18 lab=0}
C {vsource.sym} 400 -100 0 0 {name=Vt0 value=0 savecurrent=false}
C {lab_pin.sym} 400 -130 0 0 {name=l19 lab=t0}
C {lab_pin.sym} 400 -70 0 0 {name=l20 lab=0}
C {code_shown.sym} 800 -500 0 0 {name=bench only_toplevel=false value="
.lib CACE\{root\}/build/sky130/iref/corners.lib CACE\{corner\}
.include CACE\{DUT_path\}
.include CACE\{root\}/benches/sky130/iref/nodeset.sp
.temp CACE\{temperature\}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
.include CACE\{root\}/build/sky130/iref/trim_law.ctl
let supply = @vdd[dc]
.include CACE\{root\}/benches/common/sweep_codes.ctl
.include CACE\{root\}/benches/common/trim_figures.ctl

let iout_trimmed   = iout_trimmed_ua * 1e-6
let iout_untrimmed = iout_untrimmed_ua * 1e-6
let reach_low      = reach_low_pct * 1e-2
let reach_high     = reach_high_pct * 1e-2
let step_max       = step_max_pct * 1e-2
echo $&iout_trimmed $&iout_untrimmed $&reach_low $&reach_high $&step_max $&trim_code > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
