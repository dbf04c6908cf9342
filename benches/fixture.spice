* Neefil testbench fixture

* supply, reference and code pins
.include benches/pins.spice

* loads, source and the filter
.include benches/surroundings.spice
