# A tighter offset budget of 5 mV with the 16.7 ns that B, C and D have from
# plates to strobe, so the preamplifier settles fully.
block = "comparator"
name = "tight_offset"

[offset]
sigma = 5e-3
systematic = 5e-3

[timing]
plate_to_strobe = 16.7e-9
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
comparators = 4

[bias]
current = 1e-6            # IBIAS into the diode whose gate VBN the tails mirror
fingers = 2
