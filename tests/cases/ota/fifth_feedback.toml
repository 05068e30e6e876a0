name = "fifth_feedback"
sizing_corner = "tt"

[load]
cl = 5e-13

[feedback]
beta = 0.2
cf = 2e-13

[settling]
time = 2e-07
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
current = 3e-05
ibias = 1e-06

[gain]
min_db = 65

[cmfb]
sense = 50e-15
refresh = 50e-15
