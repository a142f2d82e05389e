HAUSH strike recovery, 0.5 pC of electrons or holes on floating nodes and loop nets in successive holds
.include include/references.spice
.include include/block_phases.spice
.include include/mdac_load.spice
.include include/core.spice
.include include/joined.spice
.include ../spice/haush_sh.spice
.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear
.param struck=1234567890 holes=4567890
.include include/strike_blocks.spice
.end
