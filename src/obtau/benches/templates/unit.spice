* obtau unit pair in its bias ($form form): the Gm-setting loop's vcm, and a unit device of the cells
* (two halves under a cascode, drain at the output common mode) biased from it
* generated from src/obtau/benches/templates/unit.spice -- do not edit
$models
.include $dut
vdd vdd 0 $vdd
vss vss 0 0
ven en 0 $vdd
$trim_sources
xb vdd vss en vcm vbp vcas vbn vbs vdeg $trim_pins unitwrap
* the test unit: its gate at vcm plus a small step source, its drain held at the output level
vt g vcm 0
vdt dt 0 $vout
xc dt vcas tc vss sky130_fd_pr__nfet_01v8_lvt w=$wcas l=0.5
$unit
$nodeset
.temp $temp
.control
option numdgt=12
op
print v(vcm)
print -i(vdt)
print v(tc)
print -i(vdd)
dc vt -0.001 0.001 0.001
let gmu = (i(vdt)[0] - i(vdt)[2]) / 0.002
print gmu
echo done > done
.endc
.end
