* q2_resistor_tc.sp    res_high_po_0p35 unit from 0 C to 100 C
* ------------------------------------------------------------------------------
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@

Xunit a 0 0 sky130_fd_pr__res_high_po_0p35 l=10.9
Ia    0 a 1u

.control
set num_threads=1
foreach temp 0 100
  option temp=$temp
  op
  echo "unit @CORNER@ $temp $&v(a)"
end
.endc
.end
