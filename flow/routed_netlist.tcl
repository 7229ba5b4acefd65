yosys -import

read_liberty -lib $::env(LIBERTY)
read_verilog $::env(NETLIST)
hierarchy -check -top cal_sequencer
check -assert

# Rename the flow's numbered nets such as _000_, which would become bare numbers in
# SPICE, and a net named _0_ would become ground. Give them public names, because
# spice_netlist.py names hidden nets netN, as the flow names its buffered ones.
# Tcl has a rename of its own.
yosys rename -hide w:_*_
yosys rename -enumerate -pattern wire% w:*
write_json $::env(OUTPUT)
