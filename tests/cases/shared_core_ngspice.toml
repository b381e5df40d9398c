# Written by python3 study/delay_cell/shared_current.py --record; do not edit by hand.
# ngspice figures of the study netlist written from sizing/shared_core.toml.

sizing_sha256 = "e8e8c3f411d843756f333480e560c447a38f806b71747e1fc372b9df4334869e"

[[point]]
corner = "tt"
temp = 27.0
tau_s_even_ns = 3.3737
tau_s_odd_ns = 3.3416
tau_f_even_ns = 3.3038
tau_f_odd_ns = 3.2704
lsb_ps = 70.537
delta_even_ps = 69.924
delta_odd_ps = 71.151
current_ma = 0.6452

[[point]]
corner = "tt"
temp = -20.0
tau_s_even_ns = 4.2652
tau_s_odd_ns = 4.2318
tau_f_even_ns = 4.1751
tau_f_odd_ns = 4.1409
lsb_ps = 90.528
delta_even_ps = 90.113
delta_odd_ps = 90.943
current_ma = 0.5100

[[point]]
corner = "tt"
temp = 85.0
tau_s_even_ns = 2.5638
tau_s_odd_ns = 2.5357
tau_f_even_ns = 2.5115
tau_f_odd_ns = 2.4792
lsb_ps = 54.413
delta_even_ps = 52.293
delta_odd_ps = 56.532
current_ma = 0.8405

[[point]]
corner = "ss"
temp = 27.0
tau_s_even_ns = 4.1353
tau_s_odd_ns = 4.0992
tau_f_even_ns = 4.0508
tau_f_odd_ns = 4.0135
lsb_ps = 85.122
delta_even_ps = 84.487
delta_odd_ps = 85.757
current_ma = 0.5333

[[point]]
corner = "ss"
temp = -20.0
tau_s_even_ns = 5.2756
tau_s_odd_ns = 5.2379
tau_f_even_ns = 5.1667
tau_f_odd_ns = 5.1283
lsb_ps = 109.290
delta_even_ps = 108.913
delta_odd_ps = 109.667
current_ma = 0.4188

[[point]]
corner = "ss"
temp = 85.0
tau_s_even_ns = 3.1354
tau_s_odd_ns = 3.1027
tau_f_even_ns = 3.0718
tau_f_odd_ns = 3.0348
lsb_ps = 65.784
delta_even_ps = 63.595
delta_odd_ps = 67.974
current_ma = 0.7004

[[point]]
corner = "ff"
temp = 27.0
tau_s_even_ns = 2.7190
tau_s_odd_ns = 2.6897
tau_f_even_ns = 2.6625
tau_f_odd_ns = 2.6320
lsb_ps = 57.136
delta_even_ps = 56.570
delta_odd_ps = 57.701
current_ma = 0.7883

[[point]]
corner = "ff"
temp = -20.0
tau_s_even_ns = 3.4139
tau_s_odd_ns = 3.3836
tau_f_even_ns = 3.3407
tau_f_odd_ns = 3.3096
lsb_ps = 73.597
delta_even_ps = 73.189
delta_odd_ps = 74.006
current_ma = 0.6246

[[point]]
corner = "ff"
temp = 85.0
tau_s_even_ns = 2.0709
tau_s_odd_ns = 2.0456
tau_f_even_ns = 2.0289
tau_f_odd_ns = 1.9997
lsb_ps = 43.958
delta_even_ps = 42.015
delta_odd_ps = 45.901
current_ma = 1.0220

[monte_carlo]
samples = 40
sigma_edge_s_even_ps = 6.631
sigma_edge_s_odd_ps = 6.219
sigma_edge_f_even_ps = 6.410
sigma_edge_f_odd_ps = 6.108
sigma_width_even_ps = 10.840
sigma_width_odd_ps = 10.608
sigma_lsb_ps = 6.490
lsb_ps = 71.004
worst_dnl_lsb = 0.458
worst_inl_lsb = 0.549
failing = 0
