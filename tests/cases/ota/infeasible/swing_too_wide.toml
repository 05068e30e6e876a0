name = "swing_too_wide"
sizing_corner = "ss"

[load]
cl = 0.5e-12

[feedback]
cs = 0.875e-12
cf = 0.125e-12

[settling]
time = 400e-9
error = 4e-3
step = 1.15

[output]
vcm = 1.65
low = 1.15
high = 2.9

[supply]
typical = 3.3
low = 3.0
high = 3.6

[budget]
current = 18e-6
ibias = 1e-6

[gain]
min_db = 71

[cmfb]
sense = 50e-15
refresh = 50e-15
