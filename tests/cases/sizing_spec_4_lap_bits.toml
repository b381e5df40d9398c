# Test input: a converter with a 4-bit lap counter, 128 codes
# Every key of the specification file is used once.

[target]
tau_s_ns = 3.3
lsb_ps = 70.0
corner = "tt"
temp = 27.0

[converter]
lap_bits = 4

[[row]]
name = "lsb"
figure = "lsb_ps"
min = 63.0
max = 77.0
corners = ["tt"]
temps = [27.0]

[[row]]
name = "full_scale"
figure = "full_scale_ns"
min = 8.0
corners = ["tt", "ss"]
temps = [-20.0, 27.0, 85.0]

[[row]]
name = "lap_margin"
figure = "lap_margin"
min = 1.1
