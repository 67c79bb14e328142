* q3_diode_load.sp    output into an nMOS diode against a fixed 0.7 V
* ------------------------------------------------------------------------------
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @NETLIST@

Xfixed vdd 0 iout  0 vdd vdd 0 0 meerkat_iref
Xdiode vdd 0 iload 0 vdd vdd 0 0 meerkat_iref
Vdd    vdd   0    1.8
Vout   iout  0    0.7
Vsense iload diode 0
Xload  diode diode 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 m=1

.control
set num_threads=1
foreach temp 0 25 50 75 100
  option temp=$temp
  op
  echo "temp = $temp fixed_ua = $&i(vout) diode_ua = $&i(vsense) diode_v = $&v(diode)"
end
.endc
.end
