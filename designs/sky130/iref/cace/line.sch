v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line    output change against supply at the trimmed code, SKY130} 0 -620 0 0 0.5 0.5 {}
T {Calibrated at the nominal supply, then held at its code with the supply and trim bits at 90% and 110%.} 0 -570 0 0 0.3 0.3 {}
T {Writes the sensitivity (fraction per V), trim_code and the trimmed output at nominal supply (A).} 0 -540 0 0 0.3 0.3 {}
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
.include CACE\{root\}/benches/common/line.ctl

let sensitivity = sensitivity_pct_per_v * 1e-2
let iout_mid    = iout_mid_ua * 1e-6
echo $&sensitivity $&trim_code $&iout_mid > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
