v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {toyres    10 kohm between a and b, a runner test case} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=a}
C {iopin.sym} 0 -70 0 0 {name=p2 lab=b}
C {res.sym} 200 -100 0 0 {name=R1 value=10k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l1 lab=a}
C {lab_pin.sym} 200 -70 0 0 {name=l2 lab=b}
