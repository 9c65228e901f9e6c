* stand-in for the kit's standard-cell netlist in tests/test_kit.py
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
