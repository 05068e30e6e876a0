name = "low_power_slow"
sizing_corner = "tt"

[load]
cl = 3e-13

[feedback]
beta = 0.3
cf = 1.5e-13

[settling]
time = 1e-06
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
current = 5e-06
ibias = 2.5e-07

[gain]
min_db = 60

[cmfb]
sense = 50e-15
refresh = 50e-15
