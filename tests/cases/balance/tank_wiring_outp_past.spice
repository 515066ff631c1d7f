* OUTP 51.015 fF of wiring, OUTN 50 fF: 1.015 fF is 2.0096 % of their 50.5075 fF mean
.subckt tank_wiring_outp_past OUTP OUTN S VSS BP BN
X0 S OUTN OUTP VSS sg13_lv_nmos ad=0.83125p pd=4.755u as=0.83125p ps=4.755u w=4.375u l=0.13u pre_layout=0
X1 S OUTP OUTN VSS sg13_lv_nmos ad=0.83125p pd=4.755u as=0.83125p ps=4.755u w=4.375u l=0.13u pre_layout=0
X2 OUTP BP cap_cmim l=5.2u w=5.2u
X3 OUTN BN cap_cmim l=5.2u w=5.2u
Cw0 BN OUTN 5.6e-16
Cw1 BN OUTP 4.8e-18
Cw2 BN S 4.361e-17
Cw3 BN VSS 9.4089e-16
Cw4 BP OUTN 4.8e-18
Cw5 BP OUTP 5.6e-16
Cw6 BP S 4.361e-17
Cw7 BP VSS 9.4089e-16
Cw8 OUTN OUTP 1.5e-14
Cw9 OUTN S 2.7e-14
Cw10 OUTN VSS 7.4352e-15
Cw11 OUTP S 2.8015e-14
Cw12 OUTP VSS 7.4352e-15
Cw13 S VSS 9.28007e-15
.ends tank_wiring_outp_past
