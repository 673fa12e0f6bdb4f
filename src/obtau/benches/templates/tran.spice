* obtau transient ($form form): a differential tone, optional enable edge; HD3 and start-up
* generated from src/obtau/benches/templates/tran.spice -- do not edit
$models
.include $dut
vdd vdd 0 $vdd
vss vss 0 0
ven en 0 $en_source
ecm cm 0 vcmo 0 1
vinp inp cm sin(0 $amp $ftone)
vinn inn cm sin(0 -$amp $ftone)
$trim_sources
xdut inp inn outp outn vdd vss en vcmo $trim_pins $dut_name
$options
$nodeset
.temp $temp
.control
set wr_singlescale
set wr_vecnames=false
option numdgt=10
tran $tstep $tstop 0 $tmax $uic
linearize
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata tran.dat vout vin
echo done > done
.endc
.end
