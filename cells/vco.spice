* netlist of vco.sch, written by xschem through python3 -m opaltank.vco
.subckt vco VDD VSS OUTP OUTN VTUNE B0 B1 B2 B3 IBIAS
*.PININFO VDD:B VSS:B OUTP:B OUTN:B VTUNE:I B0:I B1:I B2:I B3:I IBIAS:I
XMN1 OUTP OUTN VSS VSS sg13_lv_nmos w=105u l=0.13u ng=24 m=1
XMN2 OUTN OUTP VSS VSS sg13_lv_nmos w=105u l=0.13u ng=24 m=1
XMP1 OUTP OUTN TAIL TAIL sg13_lv_pmos w=158u l=0.13u ng=40 m=1
XMP2 OUTN OUTP TAIL TAIL sg13_lv_pmos w=158u l=0.13u ng=40 m=1
XMR IBIAS IBIAS VDD VDD sg13_lv_pmos w=13u l=0.3u ng=2 m=1
XMT TAIL IBIAS VDD VDD sg13_lv_pmos w=13u l=0.3u ng=2 m=30
XL1 OUTP OUTN VSS inductor2 w=12u s=2.1u d=168u nr_r=2 m=1
XCV1 OUTP GVP cap_cmim w=15.5u l=15.5u m=1
XMV1 VTUNE GVP VTUNE VDD sg13_lv_pmos w=25u l=0.5u ng=10 m=1 rfmode=1
XRV1 GVP VSS VSS rhigh w=0.5u l=20u m=1 b=0
XCV2 OUTN GVN cap_cmim w=15.5u l=15.5u m=1
XMV2 VTUNE GVN VTUNE VDD sg13_lv_pmos w=25u l=0.5u ng=10 m=1 rfmode=1
XRV2 GVN VSS VSS rhigh w=0.5u l=20u m=1 b=0
XCP0 OUTP X0 cap_cmim w=5.2u l=5.2u m=1
XCN0 OUTN Y0 cap_cmim w=5.2u l=5.2u m=1
XMS0 X0 B0 Y0 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=1
XMUX0 X0 B0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDX0 X0 B0 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMUY0 Y0 B0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMDY0 Y0 B0 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCP1 OUTP X1 cap_cmim w=5.2u l=5.2u m=2
XCN1 OUTN Y1 cap_cmim w=5.2u l=5.2u m=2
XMS1 X1 B1 Y1 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=2
XMUX1 X1 B1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=2
XMDX1 X1 B1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=2
XMUY1 Y1 B1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=2
XMDY1 Y1 B1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=2
XCP2 OUTP X2 cap_cmim w=5.2u l=5.2u m=4
XCN2 OUTN Y2 cap_cmim w=5.2u l=5.2u m=4
XMS2 X2 B2 Y2 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=4
XMUX2 X2 B2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=4
XMDX2 X2 B2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=4
XMUY2 Y2 B2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=4
XMDY2 Y2 B2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=4
XCP3 OUTP X3 cap_cmim w=5.2u l=5.2u m=8
XCN3 OUTN Y3 cap_cmim w=5.2u l=5.2u m=8
XMS3 X3 B3 Y3 VSS sg13_lv_nmos w=10.5u l=0.13u ng=4 m=8
XMUX3 X3 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=8
XMDX3 X3 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=8
XMUY3 Y3 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=8
XMDY3 Y3 B3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=8
.ends
