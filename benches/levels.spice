* schematic levels of qvco; drop this include once qvco is the drawn leaf
.include ../cells/oscillator.spice
.include ../cells/qvco.spice
