# Sizing for the model check: the hand-sized point
# Lengths and widths in um. w is the total width over nf fingers.

[ring]
cells = 8

# Shared by the cells of both rings
[cell]
inv_n = { w = 1, l = 0.13, nf = 1 }
inv_p = { w = 2, l = 0.13, nf = 1 }
gate_n = { w = 1, l = 0.13, nf = 1 }
gate_p = { w = 1, l = 0.13, nf = 1 }
cap_n = { w = 8, l = 2, nf = 4 }
cap_p = { w = 8, l = 2, nf = 4 }
rest_n = { w = 0.5, l = 0.13, nf = 1 }
rest_p = { w = 0.9, l = 0.13, nf = 1 }
buf1_n = { w = 0.3, l = 0.13, nf = 1 }
buf1_p = { w = 0.6, l = 0.13, nf = 1 }
buf2_n = { w = 1, l = 0.13, nf = 1 }
buf2_p = { w = 2, l = 0.13, nf = 1 }

# Launch gate and closing inverter of each ring
[ring_logic]
nand_n = { w = 1, l = 0.13, nf = 1 }
nand_p = { w = 1, l = 0.13, nf = 1 }
and_inv_n = { w = 0.5, l = 0.13, nf = 1 }
and_inv_p = { w = 1, l = 0.13, nf = 1 }

[slow]
starve_n = { w = 10, l = 0.3, nf = 4 }
starve_p = { w = 9.36, l = 0.3, nf = 24 }

[fast]
starve_n = { w = 10.235, l = 0.3, nf = 4 }
starve_p = { w = 9.58, l = 0.3, nf = 24 }

# Constant-gm reference with start-up
[bias]
diode_n = { w = 40, l = 0.3, nf = 16 }
mult_n = { w = 160, l = 0.3, nf = 64 }
mirror_p = { w = 40, l = 0.3, nf = 108 }
out_p = { w = 40, l = 0.3, nf = 108 }
res = { w = 1, l = 0.875 }
startup_pull = { w = 0.3, l = 2, nf = 1 }
startup_sense = { w = 3, l = 0.3, nf = 1 }
startup_kick = { w = 2, l = 0.3, nf = 1 }
decap_n = { w = 20, l = 10, nf = 4 }
decap_p = { w = 20, l = 10, nf = 4 }
