* schematic bias
