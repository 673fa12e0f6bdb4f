* obtau PSRR ($form form): supply ripple to differential output, and the signal gain
* generated from src/obtau/benches/templates/psrr.spice -- do not edit
$models
.include $dut
vdd vdd 0 dc $vdd ac $sup_ac
vss vss 0 0
ven en 0 $vdd
ecm cm 0 vcmo 0 1
vinp inp cm dc 0 ac $sig_ac
vinn inn cm dc 0 ac $sig_ac 180
$trim_sources
xdut inp inn outp outn vdd vss en vcmo $trim_pins $dut_name
$options
$nodeset
.temp $temp
.control
set wr_singlescale
set wr_vecnames=false
option numdgt=12
ac lin 1 $f $f
let vout = v(outp) - v(outn)
wrdata psrr.dat vout
echo done > done
.endc
.end
