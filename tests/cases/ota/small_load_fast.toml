name = "small_load_fast"
sizing_corner = "tt"

[load]
cl = 2e-13

[feedback]
cs = 3e-13
cf = 1e-13

[settling]
time = 1e-07
error = 0.002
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
