* OUTN reaches its MIM and a transistor but no wiring capacitance: 0.5 fF of wiring on OUTP puts the totals
* only 1.2 % apart
.subckt tank_unwired OUTP OUTN BP BN S VSS
X0 OUTP BP cap_cmim l=5.2u w=5.2u
X1 OUTN BN cap_cmim l=5.2u w=5.2u
X2 S OUTN OUTP VSS sg13_lv_nmos w=4.375u l=0.13u
Cw0 OUTP VSS 5e-16
Cw1 S VSS 9.28e-15
.ends tank_unwired
