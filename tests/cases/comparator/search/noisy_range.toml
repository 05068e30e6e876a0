# The same 4 mV budget with input capacitors of 40 to 60 fF only, each of which
# takes more than its kT/C share (61.8 fF is the least that does not).
block = "comparator"
name = "noisy_range"

[offset]
sigma = 4e-3
systematic = 3e-3

[timing]
plate_to_strobe = 16.7e-9
decision = 5e-9
input = 1e-3
rate = 1e6

[input]
capacitor = 40e-15
capacitor_max = 60e-15
vcm = 1.65

[supply]
typical = 3.3
low = 3.0
high = 3.6

[budget]
current = 7.7e-6
comparators = 4

[bias]
current = 1e-6
fingers = 2
