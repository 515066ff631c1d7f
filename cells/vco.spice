* netlist of vco.sch, written by xschem through python3 -m opaltank.vco
.subckt vco VDD VSS OUTP OUTN VTUNE B0 B1 B2 B3 IBIAS
*.PININFO VDD:B VSS:B OUTP:B OUTN:B VTUNE:I B0:I B1:I B2:I B3:I IBIAS:I
XMN1 OUTP OUTN VSS VSS sg13_lv_nmos w=105u l=0.13u ng=24 m=1
XMN2 OUTN OUTP VSS VSS sg13_lv_nmos w=105u l=0.13u ng=24 m=1
XMP1 OUTP OUTN TAIL TAIL sg13_lv_pmos w=158u l=0.13u ng=40 m=1
XMP2 OUTN OUTP TAIL TAIL sg13_lv_pmos w=158u l=0.13u ng=40 m=1
XMR IBIAS IBIAS VDD VDD sg13_lv_pmos w=9.75u l=0.3u ng=2 m=4
XMT TAIL IBIAS VDD VDD sg13_lv_pmos w=9.75u l=0.3u ng=2 m=60
XL1 OUTP OUTN VSS inductor2 w=12u s=2.1u d=168u nr_r=2 m=1
XCV1 OUTP GVP cap_cmim w=16.5u l=16.5u m=1
XMV1 VTUNE GVP VTUNE VTUNE sg13_lv_pmos w=58u l=0.25u ng=20 m=1 rfmode=1
XRV1 GVP VG VSS rhigh w=0.5u l=20u m=1 b=0
XCV2 OUTN GVN cap_cmim w=16.5u l=16.5u m=1
XMV2 VTUNE GVN VTUNE VTUNE sg13_lv_pmos w=58u l=0.25u ng=20 m=1 rfmode=1
XRV2 GVN VG VSS rhigh w=0.5u l=20u m=1 b=0
XRG1 VDD VG VSS rhigh w=2u l=32.35u m=1 b=0
XRG2 VG VSS VSS rhigh w=2u l=4.41u m=1 b=0
XCG VG VSS cap_cmim w=10u l=10u m=1
XCT VTUNE VSS cap_cmim w=26u l=26u m=1
XCP0 OUTP X0 cap_cmim w=5.3u l=5.3u m=1
XCN0 OUTN Y0 cap_cmim w=5.3u l=5.3u m=1
XMS0 X0 B0 Y0 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMIP0 NB0 B0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN0 NB0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMDX0 X0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX0 NB0 X0 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX0 X0 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY0 Y0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY0 NB0 Y0 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY0 Y0 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP1 OUTP X1 cap_cmim w=5.3u l=5.3u m=2
XCN1 OUTN Y1 cap_cmim w=5.3u l=5.3u m=2
XMS1 X1 B1 Y1 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=2
XMIP1 NB1 B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN1 NB1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMDX1 X1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XRTX1 NB1 X1 VSS rhigh w=0.5u l=20.5u m=2 b=0
XRBX1 X1 VSS VSS rhigh w=0.5u l=30.75u m=2 b=0
XMDY1 Y1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XRTY1 NB1 Y1 VSS rhigh w=0.5u l=20.5u m=2 b=0
XRBY1 Y1 VSS VSS rhigh w=0.5u l=30.75u m=2 b=0
XCP2 OUTP X2 cap_cmim w=5.3u l=5.3u m=4
XCN2 OUTN Y2 cap_cmim w=5.3u l=5.3u m=4
XMS2 X2 B2 Y2 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=4
XMIP2 NB2 B2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN2 NB2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMDX2 X2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
XRTX2 NB2 X2 VSS rhigh w=0.5u l=20.5u m=4 b=0
XRBX2 X2 VSS VSS rhigh w=0.5u l=30.75u m=4 b=0
XMDY2 Y2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
XRTY2 NB2 Y2 VSS rhigh w=0.5u l=20.5u m=4 b=0
XRBY2 Y2 VSS VSS rhigh w=0.5u l=30.75u m=4 b=0
XCP3 OUTP X3 cap_cmim w=5.3u l=5.3u m=8
XCN3 OUTN Y3 cap_cmim w=5.3u l=5.3u m=8
XMS3 X3 B3 Y3 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=8
XMIP3 NB3 B3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN3 NB3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMDX3 X3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8
XRTX3 NB3 X3 VSS rhigh w=0.5u l=20.5u m=8 b=0
XRBX3 X3 VSS VSS rhigh w=0.5u l=30.75u m=8 b=0
XMDY3 Y3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8
XRTY3 NB3 Y3 VSS rhigh w=0.5u l=20.5u m=8 b=0
XRBY3 Y3 VSS VSS rhigh w=0.5u l=30.75u m=8 b=0
.ends
