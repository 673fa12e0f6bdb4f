* obtau differential-pair transfer ($form form): DC sweep of the differential input
* generated from src/obtau/benches/templates/pair.spice -- do not edit
.lib $lib tt
.temp $temp
vdp dp 0 $vd
vdn dn 0 $vd
vcm cm 0 $vcm
vd vd 0 0
ep gp cm vd 0 0.5
en gn cm vd 0 -0.5
x1 dp gp s1 0 $model w=$w l=$l
x2 dn gn s2 0 $model w=$w l=$l
* split tails and the degeneration resistor between the sources (ideal, bench only)
it1 s1 0 $ihalf
it2 s2 0 $ihalf
rdeg s1 s2 $rdeg
.control
dc vd -0.3 0.3 0.001
let di = i(vdp) - i(vdn)
wrdata pair.dat di
echo done > done
.endc
.end
