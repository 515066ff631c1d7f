* netlist of bank4.sch, written by xschem through python3 -m opaltank.vco
.subckt bank4 OUTP OUTN B0 B1 B2 B3 VDD VSS
*.PININFO OUTP:B OUTN:B B0:I B1:I B2:I B3:I VDD:B VSS:B
XCP3_0 OUTP X3_0 cap_cmim w=5.3u l=5.3u m=1
XCN3_0 OUTN Y3_0 cap_cmim w=5.3u l=5.3u m=1
XMS3_0 X3_0 B3 Y3_0 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX3_0 X3_0 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX3_0 NB3 X3_0 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX3_0 X3_0 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY3_0 Y3_0 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY3_0 NB3 Y3_0 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY3_0 Y3_0 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP2_0 OUTP X2_0 cap_cmim w=5.3u l=5.3u m=1
XCN2_0 OUTN Y2_0 cap_cmim w=5.3u l=5.3u m=1
XMS2_0 X2_0 B2 Y2_0 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX2_0 X2_0 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX2_0 NB2 X2_0 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX2_0 X2_0 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY2_0 Y2_0 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY2_0 NB2 Y2_0 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY2_0 Y2_0 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP3_1 OUTP X3_1 cap_cmim w=5.3u l=5.3u m=1
XCN3_1 OUTN Y3_1 cap_cmim w=5.3u l=5.3u m=1
XMS3_1 X3_1 B3 Y3_1 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX3_1 X3_1 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX3_1 NB3 X3_1 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX3_1 X3_1 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY3_1 Y3_1 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY3_1 NB3 Y3_1 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY3_1 Y3_1 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP1_0 OUTP X1_0 cap_cmim w=5.3u l=5.3u m=1
XCN1_0 OUTN Y1_0 cap_cmim w=5.3u l=5.3u m=1
XMS1_0 X1_0 B1 Y1_0 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX1_0 X1_0 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX1_0 NB1 X1_0 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX1_0 X1_0 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY1_0 Y1_0 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY1_0 NB1 Y1_0 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY1_0 Y1_0 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP3_2 OUTP X3_2 cap_cmim w=5.3u l=5.3u m=1
XCN3_2 OUTN Y3_2 cap_cmim w=5.3u l=5.3u m=1
XMS3_2 X3_2 B3 Y3_2 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX3_2 X3_2 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX3_2 NB3 X3_2 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX3_2 X3_2 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY3_2 Y3_2 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY3_2 NB3 Y3_2 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY3_2 Y3_2 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP2_1 OUTP X2_1 cap_cmim w=5.3u l=5.3u m=1
XCN2_1 OUTN Y2_1 cap_cmim w=5.3u l=5.3u m=1
XMS2_1 X2_1 B2 Y2_1 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX2_1 X2_1 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX2_1 NB2 X2_1 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX2_1 X2_1 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY2_1 Y2_1 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY2_1 NB2 Y2_1 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY2_1 Y2_1 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP3_3 OUTP X3_3 cap_cmim w=5.3u l=5.3u m=1
XCN3_3 OUTN Y3_3 cap_cmim w=5.3u l=5.3u m=1
XMS3_3 X3_3 B3 Y3_3 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX3_3 X3_3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX3_3 NB3 X3_3 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX3_3 X3_3 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY3_3 Y3_3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY3_3 NB3 Y3_3 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY3_3 Y3_3 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP0_0 OUTP X0_0 cap_cmim w=5.3u l=5.3u m=1
XCN0_0 OUTN Y0_0 cap_cmim w=5.3u l=5.3u m=1
XMS0_0 X0_0 B0 Y0_0 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX0_0 X0_0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX0_0 NB0 X0_0 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX0_0 X0_0 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY0_0 Y0_0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY0_0 NB0 Y0_0 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY0_0 Y0_0 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP3_4 OUTP X3_4 cap_cmim w=5.3u l=5.3u m=1
XCN3_4 OUTN Y3_4 cap_cmim w=5.3u l=5.3u m=1
XMS3_4 X3_4 B3 Y3_4 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX3_4 X3_4 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX3_4 NB3 X3_4 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX3_4 X3_4 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY3_4 Y3_4 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY3_4 NB3 Y3_4 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY3_4 Y3_4 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP2_2 OUTP X2_2 cap_cmim w=5.3u l=5.3u m=1
XCN2_2 OUTN Y2_2 cap_cmim w=5.3u l=5.3u m=1
XMS2_2 X2_2 B2 Y2_2 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX2_2 X2_2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX2_2 NB2 X2_2 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX2_2 X2_2 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY2_2 Y2_2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY2_2 NB2 Y2_2 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY2_2 Y2_2 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP3_5 OUTP X3_5 cap_cmim w=5.3u l=5.3u m=1
XCN3_5 OUTN Y3_5 cap_cmim w=5.3u l=5.3u m=1
XMS3_5 X3_5 B3 Y3_5 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX3_5 X3_5 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX3_5 NB3 X3_5 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX3_5 X3_5 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY3_5 Y3_5 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY3_5 NB3 Y3_5 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY3_5 Y3_5 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP1_1 OUTP X1_1 cap_cmim w=5.3u l=5.3u m=1
XCN1_1 OUTN Y1_1 cap_cmim w=5.3u l=5.3u m=1
XMS1_1 X1_1 B1 Y1_1 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX1_1 X1_1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX1_1 NB1 X1_1 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX1_1 X1_1 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY1_1 Y1_1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY1_1 NB1 Y1_1 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY1_1 Y1_1 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP3_6 OUTP X3_6 cap_cmim w=5.3u l=5.3u m=1
XCN3_6 OUTN Y3_6 cap_cmim w=5.3u l=5.3u m=1
XMS3_6 X3_6 B3 Y3_6 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX3_6 X3_6 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX3_6 NB3 X3_6 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX3_6 X3_6 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY3_6 Y3_6 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY3_6 NB3 Y3_6 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY3_6 Y3_6 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP2_3 OUTP X2_3 cap_cmim w=5.3u l=5.3u m=1
XCN2_3 OUTN Y2_3 cap_cmim w=5.3u l=5.3u m=1
XMS2_3 X2_3 B2 Y2_3 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX2_3 X2_3 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX2_3 NB2 X2_3 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX2_3 X2_3 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY2_3 Y2_3 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY2_3 NB2 Y2_3 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY2_3 Y2_3 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP3_7 OUTP X3_7 cap_cmim w=5.3u l=5.3u m=1
XCN3_7 OUTN Y3_7 cap_cmim w=5.3u l=5.3u m=1
XMS3_7 X3_7 B3 Y3_7 VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX3_7 X3_7 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX3_7 NB3 X3_7 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX3_7 X3_7 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY3_7 Y3_7 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY3_7 NB3 Y3_7 VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY3_7 Y3_7 VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMIP0 NB0 B0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN0 NB0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIP1 NB1 B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN1 NB1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIP2 NB2 B2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN2 NB2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIP3 NB3 B3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN3 NB3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
