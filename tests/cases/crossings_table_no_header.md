row,where,value,unit,netlist
read_snm,tt,260.84,mV,schematic
