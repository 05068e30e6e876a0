name = "tenth_feedback"
sizing_corner = "ss"

[load]
cl = 1e-12

[feedback]
cs = 1.8e-12
cf = 2e-13

[settling]
time = 5e-07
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
current = 4e-05
ibias = 1e-06

[gain]
min_db = 66

[cmfb]
sense = 50e-15
refresh = 50e-15
