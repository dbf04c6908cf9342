* Neefil testbench supply and reference current

vdd vdd 0 {vdd}
iref vdd iref 10u
