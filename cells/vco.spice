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
XCP3_0_L OUTP X3_0_L cap_cmim w=5.3u l=5.3u m=1
XCN3_0_L OUTN Y3_0_L cap_cmim w=5.3u l=5.3u m=1
XMS3_0_L X3_0_L B3 Y3_0_L VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX3_0_L X3_0_L B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX3_0_L NB3_L X3_0_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX3_0_L X3_0_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY3_0_L Y3_0_L B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY3_0_L NB3_L Y3_0_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY3_0_L Y3_0_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP3_1_L OUTP X3_1_L cap_cmim w=5.3u l=5.3u m=1
XCN3_1_L OUTN Y3_1_L cap_cmim w=5.3u l=5.3u m=1
XMS3_1_L X3_1_L B3 Y3_1_L VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX3_1_L X3_1_L B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX3_1_L NB3_L X3_1_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX3_1_L X3_1_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY3_1_L Y3_1_L B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY3_1_L NB3_L Y3_1_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY3_1_L Y3_1_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP2_0_L OUTP X2_0_L cap_cmim w=5.3u l=5.3u m=1
XCN2_0_L OUTN Y2_0_L cap_cmim w=5.3u l=5.3u m=1
XMS2_0_L X2_0_L B2 Y2_0_L VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX2_0_L X2_0_L B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX2_0_L NB2_L X2_0_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX2_0_L X2_0_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY2_0_L Y2_0_L B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY2_0_L NB2_L Y2_0_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY2_0_L Y2_0_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP1_0_L OUTP X1_0_L cap_cmim w=3.845u l=3.845u m=1
XCN1_0_L OUTN Y1_0_L cap_cmim w=3.845u l=3.845u m=1
XMS1_0_L X1_0_L B1 Y1_0_L VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XMDX1_0_L X1_0_L B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX1_0_L NB1_L X1_0_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX1_0_L X1_0_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY1_0_L Y1_0_L B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY1_0_L NB1_L Y1_0_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY1_0_L Y1_0_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP0_0_L OUTP X0_0_L cap_cmim w=2.805u l=2.805u m=1
XCN0_0_L OUTN Y0_0_L cap_cmim w=2.805u l=2.805u m=1
XMS0_0_L X0_0_L B0 Y0_0_L VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
XMDX0_0_L X0_0_L B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX0_0_L NB0_L X0_0_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX0_0_L X0_0_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY0_0_L Y0_0_L B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY0_0_L NB0_L Y0_0_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY0_0_L Y0_0_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP0_1_L OUTP X0_1_L cap_cmim w=2.805u l=2.805u m=1
XCN0_1_L OUTN Y0_1_L cap_cmim w=2.805u l=2.805u m=1
XMS0_1_L X0_1_L B0 Y0_1_L VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
XMDX0_1_L X0_1_L B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX0_1_L NB0_L X0_1_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX0_1_L X0_1_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY0_1_L Y0_1_L B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY0_1_L NB0_L Y0_1_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY0_1_L Y0_1_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP1_1_L OUTP X1_1_L cap_cmim w=3.845u l=3.845u m=1
XCN1_1_L OUTN Y1_1_L cap_cmim w=3.845u l=3.845u m=1
XMS1_1_L X1_1_L B1 Y1_1_L VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XMDX1_1_L X1_1_L B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX1_1_L NB1_L X1_1_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX1_1_L X1_1_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY1_1_L Y1_1_L B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY1_1_L NB1_L Y1_1_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY1_1_L Y1_1_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP2_1_L OUTP X2_1_L cap_cmim w=5.3u l=5.3u m=1
XCN2_1_L OUTN Y2_1_L cap_cmim w=5.3u l=5.3u m=1
XMS2_1_L X2_1_L B2 Y2_1_L VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX2_1_L X2_1_L B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX2_1_L NB2_L X2_1_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX2_1_L X2_1_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY2_1_L Y2_1_L B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY2_1_L NB2_L Y2_1_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY2_1_L Y2_1_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP3_2_L OUTP X3_2_L cap_cmim w=5.3u l=5.3u m=1
XCN3_2_L OUTN Y3_2_L cap_cmim w=5.3u l=5.3u m=1
XMS3_2_L X3_2_L B3 Y3_2_L VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX3_2_L X3_2_L B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX3_2_L NB3_L X3_2_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX3_2_L X3_2_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY3_2_L Y3_2_L B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY3_2_L NB3_L Y3_2_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY3_2_L Y3_2_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP3_3_L OUTP X3_3_L cap_cmim w=5.3u l=5.3u m=1
XCN3_3_L OUTN Y3_3_L cap_cmim w=5.3u l=5.3u m=1
XMS3_3_L X3_3_L B3 Y3_3_L VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX3_3_L X3_3_L B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX3_3_L NB3_L X3_3_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX3_3_L X3_3_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY3_3_L Y3_3_L B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY3_3_L NB3_L Y3_3_L VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY3_3_L Y3_3_L VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP3_0_R OUTN X3_0_R cap_cmim w=5.3u l=5.3u m=1
XCN3_0_R OUTP Y3_0_R cap_cmim w=5.3u l=5.3u m=1
XMS3_0_R X3_0_R B3 Y3_0_R VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX3_0_R X3_0_R B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX3_0_R NB3_R X3_0_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX3_0_R X3_0_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY3_0_R Y3_0_R B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY3_0_R NB3_R Y3_0_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY3_0_R Y3_0_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP3_1_R OUTN X3_1_R cap_cmim w=5.3u l=5.3u m=1
XCN3_1_R OUTP Y3_1_R cap_cmim w=5.3u l=5.3u m=1
XMS3_1_R X3_1_R B3 Y3_1_R VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX3_1_R X3_1_R B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX3_1_R NB3_R X3_1_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX3_1_R X3_1_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY3_1_R Y3_1_R B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY3_1_R NB3_R Y3_1_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY3_1_R Y3_1_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP2_0_R OUTN X2_0_R cap_cmim w=5.3u l=5.3u m=1
XCN2_0_R OUTP Y2_0_R cap_cmim w=5.3u l=5.3u m=1
XMS2_0_R X2_0_R B2 Y2_0_R VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX2_0_R X2_0_R B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX2_0_R NB2_R X2_0_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX2_0_R X2_0_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY2_0_R Y2_0_R B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY2_0_R NB2_R Y2_0_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY2_0_R Y2_0_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP1_0_R OUTN X1_0_R cap_cmim w=3.845u l=3.845u m=1
XCN1_0_R OUTP Y1_0_R cap_cmim w=3.845u l=3.845u m=1
XMS1_0_R X1_0_R B1 Y1_0_R VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XMDX1_0_R X1_0_R B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX1_0_R NB1_R X1_0_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX1_0_R X1_0_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY1_0_R Y1_0_R B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY1_0_R NB1_R Y1_0_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY1_0_R Y1_0_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP0_0_R OUTN X0_0_R cap_cmim w=2.805u l=2.805u m=1
XCN0_0_R OUTP Y0_0_R cap_cmim w=2.805u l=2.805u m=1
XMS0_0_R X0_0_R B0 Y0_0_R VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
XMDX0_0_R X0_0_R B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX0_0_R NB0_R X0_0_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX0_0_R X0_0_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY0_0_R Y0_0_R B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY0_0_R NB0_R Y0_0_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY0_0_R Y0_0_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP0_1_R OUTN X0_1_R cap_cmim w=2.805u l=2.805u m=1
XCN0_1_R OUTP Y0_1_R cap_cmim w=2.805u l=2.805u m=1
XMS0_1_R X0_1_R B0 Y0_1_R VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
XMDX0_1_R X0_1_R B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX0_1_R NB0_R X0_1_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX0_1_R X0_1_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY0_1_R Y0_1_R B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY0_1_R NB0_R Y0_1_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY0_1_R Y0_1_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP1_1_R OUTN X1_1_R cap_cmim w=3.845u l=3.845u m=1
XCN1_1_R OUTP Y1_1_R cap_cmim w=3.845u l=3.845u m=1
XMS1_1_R X1_1_R B1 Y1_1_R VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XMDX1_1_R X1_1_R B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX1_1_R NB1_R X1_1_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX1_1_R X1_1_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY1_1_R Y1_1_R B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY1_1_R NB1_R Y1_1_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY1_1_R Y1_1_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP2_1_R OUTN X2_1_R cap_cmim w=5.3u l=5.3u m=1
XCN2_1_R OUTP Y2_1_R cap_cmim w=5.3u l=5.3u m=1
XMS2_1_R X2_1_R B2 Y2_1_R VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX2_1_R X2_1_R B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX2_1_R NB2_R X2_1_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX2_1_R X2_1_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY2_1_R Y2_1_R B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY2_1_R NB2_R Y2_1_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY2_1_R Y2_1_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP3_2_R OUTN X3_2_R cap_cmim w=5.3u l=5.3u m=1
XCN3_2_R OUTP Y3_2_R cap_cmim w=5.3u l=5.3u m=1
XMS3_2_R X3_2_R B3 Y3_2_R VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX3_2_R X3_2_R B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX3_2_R NB3_R X3_2_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX3_2_R X3_2_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY3_2_R Y3_2_R B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY3_2_R NB3_R Y3_2_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY3_2_R Y3_2_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XCP3_3_R OUTN X3_3_R cap_cmim w=5.3u l=5.3u m=1
XCN3_3_R OUTP Y3_3_R cap_cmim w=5.3u l=5.3u m=1
XMS3_3_R X3_3_R B3 Y3_3_R VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMDX3_3_R X3_3_R B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTX3_3_R NB3_R X3_3_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBX3_3_R X3_3_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMDY3_3_R Y3_3_R B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRTY3_3_R NB3_R Y3_3_R VSS rhigh w=0.5u l=20.5u m=1 b=0
XRBY3_3_R Y3_3_R VSS VSS rhigh w=0.5u l=30.75u m=1 b=0
XMIP0_L NB0_L B0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN0_L NB0_L B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIP1_L NB1_L B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN1_L NB1_L B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIP2_L NB2_L B2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN2_L NB2_L B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIP3_L NB3_L B3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN3_L NB3_L B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIP0_R NB0_R B0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN0_R NB0_R B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIP1_R NB1_R B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN1_R NB1_R B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIP2_R NB2_R B2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN2_R NB2_R B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIP3_R NB3_R B3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN3_R NB3_R B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
