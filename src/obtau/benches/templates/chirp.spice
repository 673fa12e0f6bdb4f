* obtau chirp bench ($form form): a linear up-chirp over the band (compressed by the falling delay),
* then the down-chirp (dispersed), differential about the block's vcm
* generated from src/obtau/benches/templates/chirp.spice -- do not edit
$models
.include $dut
vdd vdd 0 $vdd
vss vss 0 0
ven en 0 $vdd
* the input common mode follows the block's vcm pin (ideal buffer in the bench)
ecm cm 0 vcmo 0 1
* the chirps: ideal behavioural sources in the bench, half the differential signal per side
* up at $t_up s, down at $t_down s; each $duration s long, instantaneous frequency 0 <-> $band Hz,
* cosine-tapered over $taper s at each end
bchp inp cm v = $half * ($chirp)
bchn inn cm v = -$half * ($chirp)
$trim_sources
xdut inp inn outp outn vdd vss en vcmo $trim_pins $dut_name
$options
$nodeset
.temp $temp
.control
set wr_singlescale
set wr_vecnames=false
option numdgt=10
tran $tstep $tstop 0 $tmax
linearize
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata chirp.dat vout vin
echo done > done
.endc
.end
