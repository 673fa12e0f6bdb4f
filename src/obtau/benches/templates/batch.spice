* obtau benches of one condition in one ngspice process ($form form): $benches
* generated from src/obtau/benches/templates/batch.spice -- do not edit
* The circuit is the benches' own, line for line in their order; only the sources vdd, ven, vinp
* and vinn are the batch's, serving every bench: each bench's part of the control script sets their
* small-signal magnitudes to its own deck's (alter), changes to its folder and runs its analysis.
$netlist
.control
$control
echo done > done
.endc
.end
