# locked stayed high with the reference stopped

In the first run of the reference-stop case the pumps went off on the fourth divider edge, but locked stayed high for the whole 40 cycles. locked was a flop of the reference domain, which stops with its clock.

The fix gates locked, like en_fll and en_ss, with the divider domain's pump-off flop. It falls on the same divider edge as the pumps.
