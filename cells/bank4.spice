* netlist of bank4.sch, written by xschem through python3 -m opaltank.vco
.subckt bank4 OUTP OUTN B0 B1 B2 B3 VDD VSS
*.PININFO OUTP:B OUTN:B B0:I B1:I B2:I B3:I VDD:B VSS:B
XCP3_0 OUTP X3_0 cap_cmim w=5.2u l=5.2u m=1
XCN3_0 OUTN Y3_0 cap_cmim w=5.2u l=5.2u m=1
XMS3_0 X3_0 B3 Y3_0 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=1
XMUX3_0 X3_0 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDX3_0 X3_0 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMUY3_0 Y3_0 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDY3_0 Y3_0 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCP2_0 OUTP X2_0 cap_cmim w=5.2u l=5.2u m=1
XCN2_0 OUTN Y2_0 cap_cmim w=5.2u l=5.2u m=1
XMS2_0 X2_0 B2 Y2_0 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=1
XMUX2_0 X2_0 B2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDX2_0 X2_0 B2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMUY2_0 Y2_0 B2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDY2_0 Y2_0 B2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCP3_1 OUTP X3_1 cap_cmim w=5.2u l=5.2u m=1
XCN3_1 OUTN Y3_1 cap_cmim w=5.2u l=5.2u m=1
XMS3_1 X3_1 B3 Y3_1 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=1
XMUX3_1 X3_1 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDX3_1 X3_1 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMUY3_1 Y3_1 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDY3_1 Y3_1 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCP1_0 OUTP X1_0 cap_cmim w=5.2u l=5.2u m=1
XCN1_0 OUTN Y1_0 cap_cmim w=5.2u l=5.2u m=1
XMS1_0 X1_0 B1 Y1_0 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=1
XMUX1_0 X1_0 B1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDX1_0 X1_0 B1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMUY1_0 Y1_0 B1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDY1_0 Y1_0 B1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCP3_2 OUTP X3_2 cap_cmim w=5.2u l=5.2u m=1
XCN3_2 OUTN Y3_2 cap_cmim w=5.2u l=5.2u m=1
XMS3_2 X3_2 B3 Y3_2 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=1
XMUX3_2 X3_2 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDX3_2 X3_2 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMUY3_2 Y3_2 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDY3_2 Y3_2 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCP2_1 OUTP X2_1 cap_cmim w=5.2u l=5.2u m=1
XCN2_1 OUTN Y2_1 cap_cmim w=5.2u l=5.2u m=1
XMS2_1 X2_1 B2 Y2_1 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=1
XMUX2_1 X2_1 B2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDX2_1 X2_1 B2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMUY2_1 Y2_1 B2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDY2_1 Y2_1 B2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCP3_3 OUTP X3_3 cap_cmim w=5.2u l=5.2u m=1
XCN3_3 OUTN Y3_3 cap_cmim w=5.2u l=5.2u m=1
XMS3_3 X3_3 B3 Y3_3 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=1
XMUX3_3 X3_3 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDX3_3 X3_3 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMUY3_3 Y3_3 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDY3_3 Y3_3 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCP0_0 OUTP X0_0 cap_cmim w=5.2u l=5.2u m=1
XCN0_0 OUTN Y0_0 cap_cmim w=5.2u l=5.2u m=1
XMS0_0 X0_0 B0 Y0_0 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=1
XMUX0_0 X0_0 B0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDX0_0 X0_0 B0 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMUY0_0 Y0_0 B0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDY0_0 Y0_0 B0 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCP3_4 OUTP X3_4 cap_cmim w=5.2u l=5.2u m=1
XCN3_4 OUTN Y3_4 cap_cmim w=5.2u l=5.2u m=1
XMS3_4 X3_4 B3 Y3_4 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=1
XMUX3_4 X3_4 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDX3_4 X3_4 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMUY3_4 Y3_4 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDY3_4 Y3_4 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCP2_2 OUTP X2_2 cap_cmim w=5.2u l=5.2u m=1
XCN2_2 OUTN Y2_2 cap_cmim w=5.2u l=5.2u m=1
XMS2_2 X2_2 B2 Y2_2 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=1
XMUX2_2 X2_2 B2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDX2_2 X2_2 B2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMUY2_2 Y2_2 B2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDY2_2 Y2_2 B2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCP3_5 OUTP X3_5 cap_cmim w=5.2u l=5.2u m=1
XCN3_5 OUTN Y3_5 cap_cmim w=5.2u l=5.2u m=1
XMS3_5 X3_5 B3 Y3_5 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=1
XMUX3_5 X3_5 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDX3_5 X3_5 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMUY3_5 Y3_5 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDY3_5 Y3_5 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCP1_1 OUTP X1_1 cap_cmim w=5.2u l=5.2u m=1
XCN1_1 OUTN Y1_1 cap_cmim w=5.2u l=5.2u m=1
XMS1_1 X1_1 B1 Y1_1 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=1
XMUX1_1 X1_1 B1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDX1_1 X1_1 B1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMUY1_1 Y1_1 B1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDY1_1 Y1_1 B1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCP3_6 OUTP X3_6 cap_cmim w=5.2u l=5.2u m=1
XCN3_6 OUTN Y3_6 cap_cmim w=5.2u l=5.2u m=1
XMS3_6 X3_6 B3 Y3_6 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=1
XMUX3_6 X3_6 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDX3_6 X3_6 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMUY3_6 Y3_6 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDY3_6 Y3_6 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCP2_3 OUTP X2_3 cap_cmim w=5.2u l=5.2u m=1
XCN2_3 OUTN Y2_3 cap_cmim w=5.2u l=5.2u m=1
XMS2_3 X2_3 B2 Y2_3 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=1
XMUX2_3 X2_3 B2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDX2_3 X2_3 B2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMUY2_3 Y2_3 B2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDY2_3 Y2_3 B2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCP3_7 OUTP X3_7 cap_cmim w=5.2u l=5.2u m=1
XCN3_7 OUTN Y3_7 cap_cmim w=5.2u l=5.2u m=1
XMS3_7 X3_7 B3 Y3_7 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=1
XMUX3_7 X3_7 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDX3_7 X3_7 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMUY3_7 Y3_7 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDY3_7 Y3_7 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
.ends
