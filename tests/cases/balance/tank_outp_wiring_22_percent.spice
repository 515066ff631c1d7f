* the switch cell's extraction with OUTP's wiring to VSS raised from 0.70275 to 0.951579 fF (Cw11): OUTP
* carries 1.379869 fF of wiring, 22 % more than OUTN's 1.131040 fF, and each net the same 5.2 um MIM
.subckt tank_outp_wiring_22_percent OUTP OUTN B VDD VSS
X0 VSS B y VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=1u pre_layout=0
X1 x B y VSS sg13_lv_nmos ad=0.49875p pd=3.005u as=0.8925p ps=5.93u w=2.625u l=0.13u pre_layout=0
X2 y B x VSS sg13_lv_nmos ad=0.49875p pd=3.005u as=0.8925p ps=5.93u w=2.625u l=0.13u pre_layout=0
X3 x B y VSS sg13_lv_nmos ad=0.8925p pd=5.93u as=0.49875p ps=3.005u w=2.625u l=0.13u pre_layout=0
X4 OUTP x cap_cmim l=5.2u w=5.2u
X5 y B x VSS sg13_lv_nmos ad=0.8925p pd=5.93u as=0.49875p ps=3.005u w=2.625u l=0.13u pre_layout=0
X6 x B VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=1u pre_layout=0
X7 VDD B x VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X8 OUTN y cap_cmim l=5.2u w=5.2u
X9 y B VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
Cw0 B OUTN 3.74e-18
Cw1 B OUTP 3.74e-18
Cw2 B VDD 6.2937e-16
Cw3 B VSS 1.69416e-15
Cw4 B x 7.8812e-16
Cw5 B y 7.3583e-16
Cw6 OUTN VDD 1.62e-18
Cw7 OUTN VSS 7.0275e-16
Cw8 OUTN x 3.79e-18
Cw9 OUTN y 4.1914e-16
Cw10 OUTP VDD 1.62e-18
Cw11 OUTP VSS 9.51579e-16
Cw12 OUTP x 4.1914e-16
Cw13 OUTP y 3.79e-18
Cw14 VDD VSS 1.3883e-16
Cw15 VDD x 1.0892e-16
Cw16 VDD y 5.621e-17
Cw17 VSS x 2.06358e-15
Cw18 VSS y 2.08516e-15
Cw19 x y 2.50201e-15
.ends tank_outp_wiring_22_percent
