set region {gds lab.gds netlist lab.spice cell lab}
