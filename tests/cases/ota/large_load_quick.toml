name = "large_load_quick"
sizing_corner = "ss"

[load]
cl = 1.5e-12

[feedback]
beta = 0.4
cf = 4e-13

[settling]
time = 3e-07
error = 0.004
step = 1

[output]
vcm = 1.65
low = 1.15
high = 2.15

[supply]
typical = 3.3
low = 3.0
high = 3.6

[budget]
current = 6e-05
ibias = 1e-06

[gain]
min_db = 60

[cmfb]
sense = 50e-15
refresh = 50e-15

[choices]
tail_vds = 0.35
