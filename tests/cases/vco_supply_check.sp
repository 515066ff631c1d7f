vco_supply_check the core current of the running VCO at code 0, tt, against its operating point
* hand-written; the same sources as the supply bench's first state, held for 40 ns
.param supply = {vdd}

Xdut vdd 0 outp outn vtune b0 b1 b2 b3 ibias vco
Vdd vdd 0 {supply}
Iref ibias 0 100u
Ikick outn outp pwl(0 0 0.1n 200u 0.3n 0)
Vtune vtune 0 0.6
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0

.control
set noaskquit
op
let idd = -i(vdd)
echo "idd_op = $&idd"
tran 2p 40n 0 5p
let vd = v(outp) - v(outn)
let idd = -i(vdd)
wrdata supply_check.txt vd idd
.endc
.end
