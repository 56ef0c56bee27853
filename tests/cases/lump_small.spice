* a small extraction in the form that signoff extract writes, for tests/test_lump.py
.subckt cell VDD VSS IN OUT
X0 OUT__a1 IN__b1 VDD__n1 VDD__n2 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X1 OUT__a2 IN__b2 VSS__n1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X2 OUT__a2 VSS__n2 VSS__n3 sky130_fd_pr__res_xhigh_po_0p35 l=13.6
Rw0 VDD VDD__n1 12.5
Rw1 VDD__n1 VDD__n2 3.25
Rw2 VSS VSS__n1 7.0
Rw3 VSS__n1 VSS__n2 1.5
Rw4 VSS__n2 VSS__n3 2.5
Rw5 OUT OUT__a1 40.0
Rw6 OUT__a1 OUT__a2 60.0
Rw7 IN IN__b1 5.0
Rw8 IN__b1 IN__b2 5.0
Cw0 VDD__n1 VDD__n2 2e-15
Cw1 VDD__n2 OUT__a1 3e-15
Cw2 VSS__n3 OUT__a2 4e-15
Cw3 IN__b1 VSS 1e-15
.ends cell
