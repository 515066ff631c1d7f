* OUTN 51.01 fF of wiring, OUTP 50 fF: 1.01 fF is 1.9998 % of their 50.505 fF mean
.subckt tank_wiring_outn_inside OUTP OUTN S VSS BP BN
X0 S OUTN OUTP VSS sg13_lv_nmos ad=0.83125p pd=4.755u as=0.83125p ps=4.755u w=4.375u l=0.13u pre_layout=0
X1 S OUTP OUTN VSS sg13_lv_nmos ad=0.83125p pd=4.755u as=0.83125p ps=4.755u w=4.375u l=0.13u pre_layout=0
X2 OUTP BP cap_cmim l=5.2u w=5.2u
X3 OUTN BN cap_cmim l=5.2u w=5.2u
Cw0 BP OUTP 5.6e-16
Cw1 BP OUTN 4.8e-18
Cw2 BN S 4.361e-17
Cw3 BN VSS 9.4089e-16
Cw4 BN OUTP 4.8e-18
Cw5 BN OUTN 5.6e-16
Cw6 BP S 4.361e-17
Cw7 BP VSS 9.4089e-16
Cw8 OUTN OUTP 1.5e-14
Cw9 OUTP S 2.7e-14
Cw10 OUTP VSS 7.4352e-15
Cw11 OUTN S 2.801e-14
Cw12 OUTN VSS 7.4352e-15
Cw13 S VSS 9.28007e-15
.ends tank_wiring_outn_inside
