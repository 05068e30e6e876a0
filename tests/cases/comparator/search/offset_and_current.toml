# 4 mV of random offset sigma with comparator A's 6.7 ns from plates to strobe
# and four comparators in 7.2 uA. The closest candidate misses both offset and current.
block = "comparator"
name = "offset_and_current"

[offset]
sigma = 4e-3
systematic = 3e-3

[timing]
plate_to_strobe = 6.7e-9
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
current = 7.2e-6
comparators = 4

[bias]
current = 1e-6
fingers = 2
