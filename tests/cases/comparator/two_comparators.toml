# Two comparators in the budget of four, each with a 5 mV offset sigma and
# 4 ns from plates to strobe, so each needs more current.
block = "comparator"
name = "two_comparators"

[offset]
sigma = 5e-3
systematic = 5e-3

[timing]
plate_to_strobe = 4e-9
decision = 5e-9           # strobe to held output, LA to SW at tt
input = 1e-3              # input of the decision-time run
rate = 1e6

[input]
capacitor = 40e-15        # smallest input capacitor tried
capacitor_max = 80e-15    # largest, which the ladder taps can settle
vcm = 1.65                # common mode of the input and of the taps

[supply]
typical = 3.3
low = 3.0
high = 3.6

[budget]
current = 7.7e-6          # four preamplifiers with their latch and logic charge
comparators = 2

[bias]
current = 1e-6            # IBIAS into the diode whose gate VBN the tails mirror
fingers = 2
