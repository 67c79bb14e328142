v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {silent    toyres testbench that writes no result, a runner test case} 0 -400 0 0 0.4 0.4 {}
C {toyres.sym} 300 -200 0 0 {name=x1}
C {lab_pin.sym} 300 -260 0 0 {name=l1 lab=a}
C {lab_pin.sym} 300 -140 0 0 {name=l2 lab=0}
C {vsource.sym} 0 -200 0 0 {name=Vs value=CACE\{vdd\} savecurrent=false}
C {lab_pin.sym} 0 -230 0 0 {name=l3 lab=a}
C {lab_pin.sym} 0 -170 0 0 {name=l4 lab=0}
C {code_shown.sym} 500 -350 0 0 {name=bench only_toplevel=false value="
.include CACE\{DUT_path\}
.temp CACE\{temperature\}

.control
set num_threads=1
op
let current = -i(vs)
let voltage = v(a)
.endc
"}
