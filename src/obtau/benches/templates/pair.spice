* obtau pseudo-differential pair transfer ($form form): DC sweep of the differential input
* generated from src/obtau/benches/templates/pair.spice -- do not edit
.lib $lib tt
.temp $temp
vdp dp 0 $vd
vdn dn 0 $vd
vcm cm 0 $vcm
vg vg 0 $vdd
vd vd 0 0
ep gp cm vd 0 0.5
en gn cm vd 0 -0.5
x1 dp gp s1 0 $model w=$w l=$l
x2 dn gn s2 0 $model w=$w l=$l
* source degeneration: a triode device per side to ground, gate at the enable level (or none)
$degeneration
.control
dc vd -0.3 0.3 0.001
let di = i(vdp) - i(vdn)
let id1 = -i(vdp)
wrdata pair.dat di id1 v(s1)
echo done > done
.endc
.end
