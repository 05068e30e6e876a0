name = "stage_high_gain"
sizing_corner = "ff"

[load]
cl = 5e-13

[feedback]
cs = 8.75e-13
cf = 1.25e-13

[settling]
time = 6e-07
error = 0.004
step = 1.15

[output]
vcm = 1.65
low = 1.15
high = 2.15

[supply]
typical = 3.3
low = 3.0
high = 3.6

[budget]
current = 2e-05
ibias = 1e-06

[gain]
min_db = 74

[cmfb]
sense = 50e-15
refresh = 50e-15

[choices]
tail_vds = 0.35
