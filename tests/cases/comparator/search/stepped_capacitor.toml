# 4 mV of random offset sigma with input capacitors of 40 to 80 fF. The kT/C
# noise rules out 40 to 60 fF, so the search must step up to 70 fF or more.
block = "comparator"
name = "stepped_capacitor"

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
capacitor_max = 80e-15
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
