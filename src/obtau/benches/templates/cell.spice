* obtau transconductor-cell characterisation ($form form): Gm per input, output and input admittance
* generated from src/obtau/benches/templates/cell.spice -- do not edit
$models
.include $dut
vdd vdd 0 $vdd
ven en 0 $vdd
xw $pins calwrap
* inputs at the common mode (ideal buffers of the bias's vcm: bench only)
$inputs
* differential test current into the outputs (zero unless the run sets it)
iout outn outp dc 0 ac 0
cbig1 outp 0 $cbig
cbig2 outn 0 $cbig
$nodeset
.temp $temp
.control
set wr_singlescale
set wr_vecnames=false
option numdgt=12
op
$runs
echo done > done
.endc
.end
