# Written by python3 study/delay_cell/shared_current.py --record; do not edit by hand.
# ngspice figures of the study netlist written from sizing/shared_core.toml.

sizing_sha256 = "ff4094b1ee141cc7bb36e2fccdc58f13a950f01481e5afd6348398c9064ed043"

[[point]]
corner = "tt"
temp = 27.0
tau_s_even_ns = 3.3757
tau_s_odd_ns = 3.3419
tau_f_even_ns = 3.3061
tau_f_odd_ns = 3.2722
lsb_ps = 69.622
delta_even_ps = 69.621
delta_odd_ps = 69.622
current_ma = 0.6449

[[point]]
corner = "tt"
temp = -20.0
tau_s_even_ns = 4.2666
tau_s_odd_ns = 4.2323
tau_f_even_ns = 4.1765
tau_f_odd_ns = 4.1419
lsb_ps = 90.213
delta_even_ps = 90.100
delta_odd_ps = 90.325
current_ma = 0.5100

[[point]]
corner = "tt"
temp = 85.0
tau_s_even_ns = 2.5680
tau_s_odd_ns = 2.5349
tau_f_even_ns = 2.5183
tau_f_odd_ns = 2.4852
lsb_ps = 49.780
delta_even_ps = 49.799
delta_odd_ps = 49.761
current_ma = 0.8399

[[point]]
corner = "ss"
temp = 27.0
tau_s_even_ns = 4.1373
tau_s_odd_ns = 4.0996
tau_f_even_ns = 4.0531
tau_f_odd_ns = 4.0153
lsb_ps = 84.226
delta_even_ps = 84.175
delta_odd_ps = 84.276
current_ma = 0.5331

[[point]]
corner = "ss"
temp = -20.0
tau_s_even_ns = 5.2770
tau_s_odd_ns = 5.2385
tau_f_even_ns = 5.1680
tau_f_odd_ns = 5.1292
lsb_ps = 109.124
delta_even_ps = 108.975
delta_odd_ps = 109.272
current_ma = 0.4187

[[point]]
corner = "ss"
temp = 85.0
tau_s_even_ns = 3.1403
tau_s_odd_ns = 3.1023
tau_f_even_ns = 3.0793
tau_f_odd_ns = 3.0412
lsb_ps = 61.084
delta_even_ps = 61.056
delta_odd_ps = 61.113
current_ma = 0.7002

[[point]]
corner = "ff"
temp = 27.0
tau_s_even_ns = 2.7212
tau_s_odd_ns = 2.6901
tau_f_even_ns = 2.6648
tau_f_odd_ns = 2.6338
lsb_ps = 56.316
delta_even_ps = 56.332
delta_odd_ps = 56.299
current_ma = 0.7881

[[point]]
corner = "ff"
temp = -20.0
tau_s_even_ns = 3.4153
tau_s_odd_ns = 3.3840
tau_f_even_ns = 3.3421
tau_f_odd_ns = 3.3107
lsb_ps = 73.233
delta_even_ps = 73.159
delta_odd_ps = 73.306
current_ma = 0.6244

[[point]]
corner = "ff"
temp = 85.0
tau_s_even_ns = 2.0743
tau_s_odd_ns = 2.0444
tau_f_even_ns = 2.0348
tau_f_odd_ns = 2.0051
lsb_ps = 39.378
delta_even_ps = 39.451
delta_odd_ps = 39.305
current_ma = 1.0212

[handover]
# largest step of a line from 0.2 ns before to 0.5 ns after a slow-ring tap edge, tt, 27 C
vbn_mv = 0.2044
vbp_mv = 0.0031
vcn_mv = 0.1160
s_vbnr_mv = 0.6065
s_vcnr_mv = 0.4947
f_vbnr_mv = 0.6011
f_vcnr_mv = 1.5828
s_db_mv = 22.7399
f_db_mv = 25.1649

[monte_carlo]
samples = 40
sigma_edge_s_even_ps = 6.680
sigma_edge_s_odd_ps = 6.536
sigma_edge_f_even_ps = 5.939
sigma_edge_f_odd_ps = 6.254
sigma_width_even_ps = 10.170
sigma_width_odd_ps = 10.527
sigma_lsb_ps = 6.099
lsb_ps = 68.311
worst_dnl_lsb = 0.386
worst_inl_lsb = 0.626
failing = 0
