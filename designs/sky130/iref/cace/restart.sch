v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {restart    start-up from the zero-current state at the nominal trim code, SKY130} 0 -620 0 0 0.5 0.5 {}
T {The supply is at vdd from the start and the labelled core nets are held at zero current for the initial solution.} 0 -570 0 0 0.3 0.3 {}
T {Writes t90_zero (s), the on-state output of the operating point (A) and the settled flag.} 0 -540 0 0 0.3 0.3 {}
C {meerkat_iref.sym} 560 -300 0 0 {name=x1}
C {lab_pin.sym} 560 -400 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 560 -200 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 680 -300 0 1 {name=l3 lab=iout}
C {lab_pin.sym} 440 -300 0 0 {name=l4 lab=t4,t3,t2,t1,t0}
C {vsource.sym} 0 -300 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l6 lab=0}
C {vsource.sym} 100 -300 0 0 {name=Vss value=0 savecurrent=false}
C {lab_pin.sym} 100 -330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 100 -270 0 0 {name=l8 lab=0}
C {vsource.sym} 200 -300 0 0 {name=Vout value="\{vout\}" savecurrent=false}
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
.include CACE\{root\}/benches/sky130/iref/offstate.sp
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\} vout=CACE\{vout\}

.control
set num_threads=1
.include CACE\{root\}/build/sky130/iref/trim_law.ctl

* outputs in the constants plot
set restart_plot = $curplot
setplot const
let on_ua      = 0
let t90_window = 200e-6
let t90_start  = 0
setplot $restart_plot

* on state
* The operating point starts from the .nodeset line and ignores the .ic line.
let supply = @vdd[dc]
let code = trim_nominal
.include CACE\{root\}/benches/common/set_code.ctl
op
let on_ua = i(vout) * 1e6

* restart
tran 50n 200u 0 100n
let output_ua = i(vout) * 1e6

.include CACE\{root\}/benches/common/zero_state.ctl
.include CACE\{root\}/benches/common/t90.ctl

let t90_zero = t90_us * 1e-6
let iout_on  = on_ua * 1e-6
echo $&t90_zero $&iout_on $&t90_settled > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
