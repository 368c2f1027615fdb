set_layer_rc -layer M1 -resistance 0.036 -capacitance 1e-10
set_layer_rc -layer M2 -resistance 0.036 -capacitance 0.1
set_layer_rc -layer M3 -resistance 0.036 -capacitance 0.1
set_layer_rc -layer M4 -resistance 0.048 -capacitance 0.1
set_layer_rc -layer M5 -resistance 0.048 -capacitance 0.1
set_layer_rc -layer M6 -resistance 0.064 -capacitance 0.1
set_layer_rc -layer M7 -resistance 0.064 -capacitance 0.1
set_wire_rc -signal -resistance 0.03 -capacitance 0.17
