* two-level netlist with a known device count
.subckt inv VDD VSS A Y
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt buffer VDD VSS A Y
x1 VDD VSS A mid inv
x2 VDD VSS mid Y inv
xc mid VSS cap_cmim w=5u l=5u
R1 Y out 10
.ends
.subckt top VDD VSS A Y
xb1 VDD VSS A b buffer
xb2 VDD VSS b c buffer
xi  VDD VSS c
+ Y inv
.ends
