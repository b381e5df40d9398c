# Test input: cell.rest_n removed
# Sizes of the converter analog core
# Chosen by hand until the sizing tool writes this file.
# Lengths and widths in um. w is the total width over nf fingers.

[ring]
cells = 8

# Shared by the cells of both rings
[cell]
inv_n = { w = 1.0, l = 0.13, nf = 1 }
inv_p = { w = 1.0, l = 0.13, nf = 1 }
gate_n = { w = 1.0, l = 0.13, nf = 1 }
gate_p = { w = 1.0, l = 0.13, nf = 1 }
cap_n = { w = 4.0, l = 2.0, nf = 2 }
cap_p = { w = 4.0, l = 2.0, nf = 2 }
rest_p = { w = 1.0, l = 0.13, nf = 1 }
buf1_n = { w = 0.3, l = 0.13, nf = 1 }
buf1_p = { w = 0.6, l = 0.13, nf = 1 }
buf2_n = { w = 1.0, l = 0.13, nf = 1 }
buf2_p = { w = 2.0, l = 0.13, nf = 1 }

# Launch gate and closing inverter of each ring
[ring_logic]
nand_n = { w = 1.0, l = 0.13, nf = 1 }
nand_p = { w = 1.0, l = 0.13, nf = 1 }
and_inv_n = { w = 0.5, l = 0.13, nf = 1 }
and_inv_p = { w = 1.0, l = 0.13, nf = 1 }

[slow]
starve_n = { w = 20.0, l = 2.0, nf = 4 }
starve_p = { w = 10.0, l = 2.0, nf = 2 }

[fast]
starve_n = { w = 20.43, l = 2.0, nf = 4 }
starve_p = { w = 10.215, l = 2.0, nf = 2 }

# Constant-gm reference with start-up
[bias]
diode_n = { w = 4.0, l = 2.0, nf = 2 }
mult_n = { w = 16.0, l = 2.0, nf = 8 }
mirror_p = { w = 8.0, l = 2.0, nf = 4 }
out_p = { w = 8.0, l = 2.0, nf = 4 }
res = { w = 1.0, l = 10.0 }
startup_pull = { w = 0.3, l = 10.0, nf = 1 }
startup_sense = { w = 1.0, l = 0.5, nf = 1 }
startup_kick = { w = 1.0, l = 0.5, nf = 1 }
decap_n = { w = 10.0, l = 5.0, nf = 2 }
decap_p = { w = 10.0, l = 5.0, nf = 2 }
