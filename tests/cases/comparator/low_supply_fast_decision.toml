# A 2 ns decision at every corner and a supply of 2.8 to 3.3 V.
block = "comparator"
name = "low_supply_fast_decision"

[offset]
sigma = 7e-3          # random, at the input
systematic = 5e-3

[timing]
plate_to_strobe = 6.7e-9  # A's plates move at 495 ns, LA at 505 ns, two thirds at ff
decision = 2e-9
input = 1e-3              # input of the decision-time run
rate = 1e6

[input]
capacitor = 40e-15        # smallest input capacitor tried
capacitor_max = 80e-15    # largest, which the ladder taps can settle
vcm = 1.65                # common mode of the input and of the taps

[supply]
typical = 3.0
low = 2.8
high = 3.3

[budget]
current = 7.7e-6          # four preamplifiers with their latch and logic charge
comparators = 4

[bias]
current = 1e-6            # IBIAS into the diode whose gate VBN the tails mirror
fingers = 2
