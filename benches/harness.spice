* LEVELS
.include ../spice/trim.spice
.include ../spice/uvc.spice
.include ../spice/filter.spice
.include ../spice/cicbiquad.spice
.include trim_table.spice

* PINS
* Mode bits (bit2 bit1 bit0) come from the deck, the trim code from the trim table.
Vsel2 sel2 0 {vddl*bit2}
Vsel1 sel1 0 {vddl*bit1}
Vsel0 sel0 0 {vddl*bit0}
Vtrim3 trim3 0 {vddl*floor(code/8)}
Vtrim2 trim2 0 {vddl*(floor(code/4) - 2*floor(code/8))}
Vtrim1 trim1 0 {vddl*(floor(code/2) - 2*floor(code/4))}
Vtrim0 trim0 0 {vddl*(code - 2*floor(code/2))}

* FILTER AND LOAD
Xdut vdd 0 vddl vmid in out sel2 sel1 sel0 trim3 trim2 trim1 trim0 cicbiquad
Cload out 0 10p
