# Lock clears during a fast ramp on the second period

The range floor locks on the second period when the first transition lies below position 3. The drift ramp case scales every delay by 10% over 300 updates. On the second period this moves the lock point by 0.21 fine codes an update at the tt parameter set, and the loop follows it with one move every three updates and no reversal. After four such moves the code is more than three codes outside the last dither cycle, so lock clears by its own rule and returns eight updates later.

The logic bench drift ramps from end positions 1 and 2 (model, tt parameter set, 4 GHz) lost lock 19 times each. The error stayed within 2.6 ps, and neither lol nor a restart came.

This is not fixed. The lock rule cannot tell a steady ramp of this rate from a small phase step, and the case stays in the bench as a listed miss.
