* obtau output noise ($form form): differential output, integrated over the band
* generated from src/obtau/benches/templates/noise.spice -- do not edit
$models
.include $dut
vdd vdd 0 $vdd
vss vss 0 0
ven en 0 $vdd
ecm cm 0 vcmo 0 1
vinp inp cm dc 0 ac 1
vinn inn cm 0
$trim_sources
xdut inp inn outp outn vdd vss en vcmo $trim_pins $dut_name
$options
$nodeset
.temp $temp
.control
* ngspice runs a noise analysis on its Sparse solver only (a deck on KLU, the extracted netlist's, switches here)
option sparse
noise v(outp,outn) vinp dec $ppd $flo $fhi
* the noise analysis leaves its integrated plot current and its spectrum the one before it (plot names
* are numbered across the session: not named here, so that the bench runs alike alone or in a batch)
let vn = onoise_total
option numdgt=12
print vn > vn.txt
setplot previous
wrdata noise.dat onoise_spectrum
echo done > done
.endc
.end
