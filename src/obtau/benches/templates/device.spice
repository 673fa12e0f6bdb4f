* obtau device characterisation ($form form): gm/Id, intrinsic gain, fT, off leakage
* generated from src/obtau/benches/templates/device.spice -- do not edit
.lib $lib $corner
.temp $temp
vd d 0 $vds
vg g 0 0
xm d g 0 $bulk $model w=$w l=$l
.control
save all @m.xm.m$model[gm] @m.xm.m$model[gds] @m.xm.m$model[cgg]
dc vg 0 $vgmax $vstep
let id = abs(i(vd))
let gm = @m.xm.m$model[gm]
let gds = @m.xm.m$model[gds]
let cgg = abs(@m.xm.m$model[cgg])
wrdata dc.dat id gm gds cgg
echo done > done
.endc
.end
