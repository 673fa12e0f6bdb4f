* obtau supply current ($form form): enabled and disabled
* generated from src/obtau/benches/templates/supply.spice -- do not edit
$models
.include $dut
vdd vdd 0 $vdd
vss vss 0 0
ven en 0 $en
ecm cm 0 vcmo 0 1
vinp inp cm 0
vinn inn cm 0
$trim_sources
xdut inp inn outp outn vdd vss en vcmo $trim_pins $dut_name
$options
$nodeset
.temp $temp
.control
op
* the operating point, for the reader's plausibility check (ngspice.physical_op)
print all > op.txt
let isup = -i(vdd)
option numdgt=12
print isup > isup.txt
echo done > done
.endc
.end
