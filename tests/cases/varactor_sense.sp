varactor_sense C(VTUNE) of the two varactor candidates at 5 GHz
* nmos: gate on the tank common mode (0.6 V), drain and source on VTUNE
Xn vtn gn vtn 0 sg13_lv_nmos w=20u l=0.5u ng=10
Vgn gn 0 dc 0.6 ac 1
Vtn vtn 0 dc 0.3
* pmos: gate held near VSS behind a coupling capacitor, drain, source and well on VTUNE
Xp vtp gp vtp vtp sg13_lv_pmos w=20u l=0.5u ng=10
Vgp gp 0 dc 0 ac 1
Vtp vtp 0 dc 0.3
.control
foreach v 0.3 0.6 0.9
  alter vtn dc = $v
  alter vtp dc = $v
  ac lin 1 5e9 5e9
  let cn = imag(-i(vgn)) / (2 * pi * 5e9) * 1e15
  let cp = imag(-i(vgp)) / (2 * pi * 5e9) * 1e15
  echo "c_nmos_ff = $&cn"
  echo "c_pmos_ff = $&cp"
end
.endc
.end
