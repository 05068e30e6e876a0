name = "picofarad_half_feedback"
sizing_corner = "ss"

[load]
cl = 1e-12

[feedback]
cs = 5e-13
cf = 5e-13

[settling]
time = 8e-07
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
current = 1e-05
ibias = 5e-07

[gain]
min_db = 60

[cmfb]
sense = 50e-15
refresh = 50e-15
