# Delay-cell mismatch study, candidate cand3; not a release sizing
# Lengths and widths in um. w is the total width over nf fingers.

[ring]
cells = 8

[cell]
inv_n = { w = 8.0, l = 0.35, nf = 1 }
inv_p = { w = 16.0, l = 0.25, nf = 2 }
gate_n = { w = 8.0, l = 0.25, nf = 1 }
gate_p = { w = 1.0, l = 0.13, nf = 1 }
cap_n = { w = 25.0, l = 2, nf = 3 }
cap_p = { w = 25.0, l = 2, nf = 3 }
rest_n = { w = 8.0, l = 2, nf = 1 }
rest_p = { w = 40.0, l = 1, nf = 5 }
buf1_n = { w = 3.0, l = 0.5, nf = 1 }
buf1_p = { w = 6.0, l = 0.5, nf = 1 }
buf2_n = { w = 1.0, l = 0.13, nf = 1 }
buf2_p = { w = 2.0, l = 0.13, nf = 1 }

[ring_logic]
nand_n = { w = 1.0, l = 0.13, nf = 1 }
nand_p = { w = 1.0, l = 0.13, nf = 1 }
and_inv_n = { w = 0.5, l = 0.13, nf = 1 }
and_inv_p = { w = 1.0, l = 0.13, nf = 1 }

[slow]
starve_n = { w = 21.275, l = 6, nf = 3 }
starve_p = { w = 60.645, l = 2.95, nf = 7 }

[fast]
starve_n = { w = 21.665, l = 6, nf = 3 }
starve_p = { w = 61.76, l = 2.95, nf = 7 }

[bias]
diode_n = { w = 2.0, l = 1.5, nf = 1 }
mult_n = { w = 8.0, l = 1.5, nf = 1 }
mirror_p = { w = 6.0, l = 1, nf = 1 }
out_p = { w = 6.0, l = 1, nf = 1 }
startup_pull = { w = 0.3, l = 2.0, nf = 1 }
startup_sense = { w = 3.0, l = 0.3, nf = 1 }
startup_kick = { w = 2.0, l = 0.3, nf = 1 }
decap_n = { w = 20.0, l = 10.0, nf = 4 }
decap_p = { w = 20.0, l = 10.0, nf = 4 }
res = { w = 1.0, l = 10 }
