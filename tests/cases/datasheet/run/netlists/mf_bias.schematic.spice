* schematic
