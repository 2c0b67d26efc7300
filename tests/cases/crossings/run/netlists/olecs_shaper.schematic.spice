* shaper schematic stand-in for the crossings table tests
